* FUGUE constraint runs of {cell} at {corner}
{header}
.include {netlist}
{params}
vdd VDD 0 {vdd}
vss VSS 0 0
{sources}
xa {ports_a} {cell}
xb {ports_b} {cell}
{loads}
{ic}
.save v({qa}) v({qb})
* rshunt: a stack node that every device leaves floating can stall Newton
* at the start (seen in SDFLx1); 1e15 ohm lies far above any path that a
* timed edge depends on
.option noinit klu rshunt=1e15 {options}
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
let a_v = v({qa})
let a_up = a_v gt {half}
let a_ch = a_up[0,n-2] ne a_up[1,n-1]
let a_v0 = a_v[0,n-2]
let a_v1 = a_v[1,n-1]
let a_tx = (t0 + ({half} - a_v0) * (t1 - t0) / (a_v1 - a_v0 + 1 - a_ch)) * a_ch
let a_delay = vecmax(a_tx) - {tc_a}
let b_v = v({qb})
let b_up = b_v gt {half}
let b_ch = b_up[0,n-2] ne b_up[1,n-1]
let b_v0 = b_v[0,n-2]
let b_v1 = b_v[1,n-1]
let b_tx = (t0 + ({half} - b_v0) * (t1 - t0) / (b_v1 - b_v0 + 1 - b_ch)) * b_ch
let b_delay = vecmax(b_tx) - {tc_b}
* level at the window's end, largest excursion once settled
meas tran a_end find v({qa}) at={tend}
meas tran b_end find v({qb}) at={tend}
let a_dev = abs(a_v - a_end)
let a_in = (a_dev le {band}) and (time ge {tc_a})
let a_tin = vecmin(time * a_in + (1 - a_in) * 1)
let a_glitch = vecmax(a_dev * (time gt a_tin))
let b_dev = abs(b_v - b_end)
let b_in = (b_dev le {band}) and (time ge {tc_b})
let b_tin = vecmin(time * b_in + (1 - b_in) * 1)
let b_glitch = vecmax(b_dev * (time gt b_tin))
* largest excursion from the starting level
let a_peak = vecmax(abs(a_v - a_v[0]))
let b_peak = vecmax(abs(b_v - b_v[0]))
echo "@@ID@ a_end = $&a_end"
echo "@@ID@ a_delay = $&a_delay"
echo "@@ID@ a_glitch = $&a_glitch"
echo "@@ID@ a_peak = $&a_peak"
echo "@@ID@ b_end = $&b_end"
echo "@@ID@ b_delay = $&b_delay"
echo "@@ID@ b_glitch = $&b_glitch"
echo "@@ID@ b_peak = $&b_peak"
