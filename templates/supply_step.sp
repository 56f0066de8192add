* FUGUE supply step of {cell} at {corner}: the second simulation of C_D.
* The state's nets start at their levels by .ic (held for the initial
* solution), inputs are held, the output carries the grid's smallest load;
* the VDD pin steps by {dv} V in 1 ps at 20 ps.  The charge drawn from VDD
* after the step, less the leakage before it, over the step is the
* capacitance that the step charges.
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
meas tran x_q integ ivdd from=20p to={tstop}
echo "@@ID@ ilk = $&x_ilk"
echo "@@ID@ q = $&x_q"
