* FUGUE played-back noise model: one instance per (event, unseen point),
* each between its own ideal VDD and VSS sources, so that the charge drawn
* from each pair is that instance's.  Filled by benches/noise_unseen.tcl.
{header}
{subckts}
{instances}
.option noinit klu
.control
{points}
.endc
.end
*@point
tran 0.5p {tstop} 0 1p
{measures}
