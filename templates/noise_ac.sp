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
ac dec {decade} {flo} {fhi}
let y = -i(vdd)
let fdd = real(frequency[{k}])
let gdd = real(y[0])
let k2 = (real(frequency[{k}]) / real(frequency[{klo}]))^2
let gb = (k2 * real(y[{klo}]) - real(y[{k}])) / (k2 - 1)
let gb_hi = (k2 * real(y[{k}]) - real(y[{khi}])) / (k2 - 1)
let ydd_re = real(y[{k}]) - gb
let ydd_im = imag(y[{k}])
let ydd_re_hi = real(y[{khi}]) - gb_hi
let ydd_im_hi = imag(y[{khi}])
let gbdd = gb
echo "@@ID@ fdd = $&fdd"
echo "@@ID@ gdd = $&gdd"
echo "@@ID@ gbdd = $&gbdd"
echo "@@ID@ ydd_re = $&ydd_re"
echo "@@ID@ ydd_im = $&ydd_im"
echo "@@ID@ ydd_re_hi = $&ydd_re_hi"
echo "@@ID@ ydd_im_hi = $&ydd_im_hi"
alterparam acd=0
alterparam acs=1
reset
ac dec {decade} {flo} {fhi}
let y = -i(vss)
let fss = real(frequency[{k}])
let gss = real(y[0])
let k2 = (real(frequency[{k}]) / real(frequency[{klo}]))^2
let gb = (k2 * real(y[{klo}]) - real(y[{k}])) / (k2 - 1)
let gb_hi = (k2 * real(y[{k}]) - real(y[{khi}])) / (k2 - 1)
let yss_re = real(y[{k}]) - gb
let yss_im = imag(y[{k}])
let yss_re_hi = real(y[{khi}]) - gb_hi
let yss_im_hi = imag(y[{khi}])
let gbss = gb
echo "@@ID@ fss = $&fss"
echo "@@ID@ gss = $&gss"
echo "@@ID@ gbss = $&gbss"
echo "@@ID@ yss_re = $&yss_re"
echo "@@ID@ yss_im = $&yss_im"
echo "@@ID@ yss_re_hi = $&yss_re_hi"
echo "@@ID@ yss_im_hi = $&yss_im_hi"
