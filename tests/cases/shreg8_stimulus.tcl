# shreg8 stimulus
# Cycle k starts at k * period.  CLK rises at a quarter of the cycle and
# falls at three quarters.  din and ena hold the levels that the rising
# edge of each cycle sees.  DIN moves to its next level at half the cycle
# and ENA at five eighths, while CLK is high, so the gate's latch takes a
# new ENA when CLK falls.  SE is held low.  qn gives each flop's output at
# time 0, and the clock gate starts transparent with ENA high.
period 500e-12
slew 20e-12
preamble 9
measured 8
din {1 0 1 1 0 0 1 0 1  0 1 1 0 1 0 0 1}
ena {1 1 1 1 1 1 1 1 1  1 0 1 1 0 1 1 1}
se 0
qn {xff0 0 xff1 0 xff2 0 xff3 0 xff4 0 xff5 0 xff6 0 xff7 0}
