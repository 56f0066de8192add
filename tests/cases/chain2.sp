* chain2: two DFFHQNx1 on CLK, QN of the first into D of the second
* The die's rails are VDD_DIE and VSS_DIE.  Ports in the kit netlist's
* order.

xff0 VSS_DIE VDD_DIE CLK DIN qn0 DFFHQNx1_ASAP7_75t_R
xff1 VSS_DIE VDD_DIE CLK qn0 DOUT DFFHQNx1_ASAP7_75t_R

* off-die load, returned to the ideal ground
cdout DOUT 0 2f
