* FUGUE played-back noise model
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
