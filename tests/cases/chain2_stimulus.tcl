# chain2 stimulus
period 500e-12
slew 20e-12
preamble 2
measured 3
din {1 0 0 1 1}
ena {1 1 1 1 1}
se 0
qn {xff0 0 xff1 1}
