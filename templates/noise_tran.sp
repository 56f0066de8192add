* FUGUE noise transient of {cell} at {corner}: one switching event per point.
* Template for fugue/deck.tcl: {name} fields are filled; the block after the
* '*@point' line is repeated once per point (alterparam + reset).
* I_VDD = current out of the ideal VDD source into the VDD pin (-i(vdd));
* I_VSS = current out of the VSS pin into the ideal VSS source (i(vss)).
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
