* FUGUE {what} at ideal rails at {corner}
{header}
{includes}
vsup VDD_DIE 0 {vdd}
vgnd VSS_DIE 0 0
{sources}
{circuit}
{ic}
.option noinit klu {options}
.control
set wr_singlescale
{points}
.endc
.end
*@point
tran {tstep} {tstop} 0 {maxstep}
let steps = length(time)
echo "@@ID@ steps = $&steps"
{measures}
wrdata @ID@.w {nets}
