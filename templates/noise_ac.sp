* FUGUE supply admittance of {cell} at {corner}
{header}
.include {netlist}
.param acd=1 acs=0
{params}
vdd VDD 0 dc {vdd} ac {acd}
vss VSS 0 dc 0 ac {acs}
{sources}
xdut {ports} {cell}
{loads}
{ic}
{nodeset}
.option noinit klu {options}
.control
{points}
.endc
.end
*@point
{alter}
alterparam acd=1
alterparam acs=0
reset
tran 1p 100p 0 5p
{copy}
reset
op
let x_iddc = -i(vdd)
let x_issc = i(vss)
echo "@@ID@ iddc = $&x_iddc"
echo "@@ID@ issc = $&x_issc"
{measures}
ac lin 1 {freq} {freq}
let ydd_re = real(-i(vdd))
let ydd_im = imag(-i(vdd))
echo "@@ID@ ydd_re = $&ydd_re"
echo "@@ID@ ydd_im = $&ydd_im"
alterparam acd=0
alterparam acs=1
reset
ac lin 1 {freq} {freq}
let yss_re = real(-i(vss))
let yss_im = imag(-i(vss))
echo "@@ID@ yss_re = $&yss_re"
echo "@@ID@ yss_im = $&yss_im"
