* inv2: INVx1 driving INVx1, the second into an off-die load
* The die's rails are VDD_DIE and VSS_DIE, as in shreg8.sp.

xinv0 VSS_DIE VDD_DIE A mid INVx1_ASAP7_75t_R
xinv1 VSS_DIE VDD_DIE mid Y INVx1_ASAP7_75t_R

* off-die load, returned to the ideal ground
cy Y 0 1f
