* shreg8: ICGx2 gating CLK into GCLK, eight DFFHQNx1 in a chain
* The die's rails are VDD_DIE and VSS_DIE.  The package, the supply, the
* input sources and the decoupling are placed around these lines by the
* deck that includes them.  Ports in the kit netlist's order.

* clock gate
xicg VSS_DIE VDD_DIE ENA SE CLK GCLK ICGx2_ASAP7_75t_R

* chain, each QN into the next D
xff0 VSS_DIE VDD_DIE GCLK DIN qn0 DFFHQNx1_ASAP7_75t_R
xff1 VSS_DIE VDD_DIE GCLK qn0 qn1 DFFHQNx1_ASAP7_75t_R
xff2 VSS_DIE VDD_DIE GCLK qn1 qn2 DFFHQNx1_ASAP7_75t_R
xff3 VSS_DIE VDD_DIE GCLK qn2 qn3 DFFHQNx1_ASAP7_75t_R
xff4 VSS_DIE VDD_DIE GCLK qn3 qn4 DFFHQNx1_ASAP7_75t_R
xff5 VSS_DIE VDD_DIE GCLK qn4 qn5 DFFHQNx1_ASAP7_75t_R
xff6 VSS_DIE VDD_DIE GCLK qn5 qn6 DFFHQNx1_ASAP7_75t_R
xff7 VSS_DIE VDD_DIE GCLK qn6 DOUT DFFHQNx1_ASAP7_75t_R

* off-die load, returned to the ideal ground
cdout DOUT 0 2f
