# shreg8 stimulus
period 500e-12
slew 20e-12
preamble 9
measured 8
din {1 0 1 1 0 0 1 0 1  0 1 1 0 1 0 0 1}
ena {1 1 1 1 1 1 1 1 1  1 0 1 1 0 1 1 1}
se 0
qn {xff0 0 xff1 0 xff2 0 xff3 0 xff4 0 xff5 0 xff6 0 xff7 0}
