* FUGUE noise transient of {cell} at {corner}
{header}
.include {netlist}
.param slew=20p tr=25p cl=1f t0={t0}
{params}
vdd VDD 0 {vdd}
vss VSS 0 0
{sources}
xdut {ports} {cell}
{loads}
{ic}
.option noinit klu {options}
.control
set wr_singlescale
{points}
.endc
.end
*@point
{alter}
reset
tran {tstep} {tstop} 0 {maxstep}
let ivdd = -i(vdd)
let ivss = i(vss)
{measures}
wrdata @ID@.w ivdd ivss {probes}
