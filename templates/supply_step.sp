* FUGUE supply step of {cell} at {corner}
{header}
.include {netlist}
{params}
.param dv={dv}
vdd VDD 0 pwl(0 {vdd} 20p {vdd} 21p {vdd+dv})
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
tran 0.5p {tstop} 0 1p
let ivdd = -i(vdd)
meas tran x_ilk avg ivdd from=10p to=20p
let ie = ivdd - x_ilk
let te = ie * (time - 20.5p)
meas tran x_q integ ie from=20p to={tstop}
meas tran x_m1 integ te from=20p to={tstop}
echo "@@ID@ ilk = $&x_ilk"
echo "@@ID@ q = $&x_q"
echo "@@ID@ m1 = $&x_m1"
