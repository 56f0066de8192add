* FUGUE quiescent state of {cell} at {corner}
{header}
.include {netlist}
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
let ivdd = -i(vdd)
let ivss = i(vss)
meas tran x_ivdd avg ivdd from={tfrom} to={tstop}
meas tran x_ivss avg ivss from={tfrom} to={tstop}
echo "@@ID@ ivdd = $&x_ivdd"
echo "@@ID@ ivss = $&x_ivss"
{measures}
