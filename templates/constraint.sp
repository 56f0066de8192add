* FUGUE constraint search of {cell} at {corner}
{header}
.include {netlist}
{params}
vdd VDD 0 {vdd}
vss VSS 0 0
{sources}
xr {ports_r} {cell}
xf {ports_f} {cell}
{loads}
{ic}
.save v({qr}) v({qf})
.option noinit klu {options}
.control
{points}
.endc
.end
*@point
{alter}
reset
tran {tstep} {tstop} 0 {maxstep}
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
* last 50 % crossing of each output, from the sample pairs that straddle it
let r_v = v({qr})
let r_a = r_v gt {half}
let r_ch = r_a[0,n-2] ne r_a[1,n-1]
let r_v0 = r_v[0,n-2]
let r_v1 = r_v[1,n-1]
let r_tx = (t0 + ({half} - r_v0) * (t1 - t0) / (r_v1 - r_v0 + 1 - r_ch)) * r_ch
let r_delay = vecmax(r_tx) - {tc_r}
let f_v = v({qf})
let f_a = f_v gt {half}
let f_ch = f_a[0,n-2] ne f_a[1,n-1]
let f_v0 = f_v[0,n-2]
let f_v1 = f_v[1,n-1]
let f_tx = (t0 + ({half} - f_v0) * (t1 - t0) / (f_v1 - f_v0 + 1 - f_ch)) * f_ch
let f_delay = vecmax(f_tx) - {tc_f}
* level at the window's end, largest excursion once settled
meas tran r_end find v({qr}) at={tend}
meas tran f_end find v({qf}) at={tend}
let r_dev = abs(r_v - r_end)
let r_in = (r_dev le {band}) and (time ge {tc_r})
let r_tin = vecmin(time * r_in + (1 - r_in) * 1)
let r_glitch = vecmax(r_dev * (time gt r_tin))
let f_dev = abs(f_v - f_end)
let f_in = (f_dev le {band}) and (time ge {tc_f})
let f_tin = vecmin(time * f_in + (1 - f_in) * 1)
let f_glitch = vecmax(f_dev * (time gt f_tin))
* largest excursion from the starting level
let r_peak = vecmax(abs(r_v - r_v[0]))
let f_peak = vecmax(abs(f_v - f_v[0]))
echo "@@ID@ r_end = $&r_end"
echo "@@ID@ r_delay = $&r_delay"
echo "@@ID@ r_glitch = $&r_glitch"
echo "@@ID@ r_peak = $&r_peak"
echo "@@ID@ f_end = $&f_end"
echo "@@ID@ f_delay = $&f_delay"
echo "@@ID@ f_glitch = $&f_glitch"
echo "@@ID@ f_peak = $&f_peak"
