* FUGUE dynamic-net preset of {cell} at {corner}
{header}
.include {netlist}
.param tr=25p t0={t0}
{params}
vdd VDD 0 {vdd}
vss VSS 0 0
{sources}
xdut {ports} {cell}
{loads}
{ic}
.option noinit klu {options}
.control
{points}
.endc
.end
*@point
{alter}
reset
tran 1p {tstop} 0 5p
{measures}
