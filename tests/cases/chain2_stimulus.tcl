# chain2 stimulus
# The case has no clock gate, so ena stays high and only CLK and DIN move.
# DIN falls in cycle 1 and rises in cycle 3, so the first QN rises in
# cycle 1 and falls in cycle 3.
period 500e-12
slew 20e-12
preamble 2
measured 3
din {1 0 0 1 1}
ena {1 1 1 1 1}
se 0
qn {xff0 0 xff1 1}
