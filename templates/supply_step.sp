* FUGUE supply steps of {cell} at {corner}
{header}
.include {netlist}
{params}
.param dv={dv} sdd=1 sss=0
bdd sdd 0 v = {vdd} + {sdd*dv} * (time < {ton} ? 0 : time > {toff} ? 1 : 0.5 - 0.5 * cos(pi * (time - {ton}) / {edge}))
bss sss 0 v = {sss*dv} * (time < {ton} ? 0 : time > {toff} ? 1 : 0.5 - 0.5 * cos(pi * (time - {ton}) / {edge}))
vdd VDD sdd 0
vss VSS sss 0
{sources}
xdut {ports} {cell}
{loads}
{ic}
.option noinit klu {step_options} {options}
.control
{points}
.endc
.end
*@point
{alter}
alterparam sdd=1
alterparam sss=0
reset
tran 0.5p {tstop} 0 {maxstep}
let ir = -i(vdd)
let vr = v(VDD) - v(VDD)[0]
meas tran x_ilk_dd avg ir from={lfrom} to={ton}
meas tran x_tail_dd avg ir from={tail} to={tstop}
meas tran x_drift_dd avg ir from={tail2} to={tail}
let ie = ir - x_ilk_dd - (x_tail_dd - x_ilk_dd) * vr / {dv}
let te = ie * (time - {tmid})
meas tran x_q2_dd integ ie from={tsplit} to={tstop}
meas tran x_m2_dd integ te from={tsplit} to={tstop}
meas tran x_qc_dd integ ie from={ton} to={tsplit}
meas tran x_mc_dd integ te from={ton} to={tsplit}
let tau = (x_mc_dd + x_m2_dd) / (x_qc_dd + x_q2_dd)
let gk = (x_tail_dd - x_ilk_dd) / {dv}
set gk = "$&gk"
set fine = {fine_hi}
if tau < {tau_lo}
  set fine = {fine_lo}
end
let fine = $fine
echo "@@ID@ ilk_dd = $&x_ilk_dd"
echo "@@ID@ tail_dd = $&x_tail_dd"
echo "@@ID@ drift_dd = $&x_drift_dd"
echo "@@ID@ q2_dd = $&x_q2_dd"
echo "@@ID@ m2_dd = $&x_m2_dd"
echo "@@ID@ fine_dd = $&fine"
reset
tran 0.01p {tsplit} 0 $fine
let ir = -i(vdd)
let vr = v(VDD) - v(VDD)[0]
meas tran x_ilk1_dd avg ir from={lfrom} to={ton}
let ie = ir - x_ilk1_dd - ($gk) * vr
let te = ie * (time - {tmid})
meas tran x_q1_dd integ ie from={ton} to={tsplit}
meas tran x_m1_dd integ te from={ton} to={tsplit}
echo "@@ID@ q1_dd = $&x_q1_dd"
echo "@@ID@ m1_dd = $&x_m1_dd"
alterparam sdd=0
alterparam sss=1
reset
tran 0.5p {tstop} 0 {maxstep}
let ir = -i(vss)
let vr = v(VSS) - v(VSS)[0]
meas tran x_ilk_ss avg ir from={lfrom} to={ton}
meas tran x_tail_ss avg ir from={tail} to={tstop}
meas tran x_drift_ss avg ir from={tail2} to={tail}
let ie = ir - x_ilk_ss - (x_tail_ss - x_ilk_ss) * vr / {dv}
let te = ie * (time - {tmid})
meas tran x_q2_ss integ ie from={tsplit} to={tstop}
meas tran x_m2_ss integ te from={tsplit} to={tstop}
meas tran x_qc_ss integ ie from={ton} to={tsplit}
meas tran x_mc_ss integ te from={ton} to={tsplit}
let tau = (x_mc_ss + x_m2_ss) / (x_qc_ss + x_q2_ss)
let gk = (x_tail_ss - x_ilk_ss) / {dv}
set gk = "$&gk"
set fine = {fine_hi}
if tau < {tau_lo}
  set fine = {fine_lo}
end
let fine = $fine
echo "@@ID@ ilk_ss = $&x_ilk_ss"
echo "@@ID@ tail_ss = $&x_tail_ss"
echo "@@ID@ drift_ss = $&x_drift_ss"
echo "@@ID@ q2_ss = $&x_q2_ss"
echo "@@ID@ m2_ss = $&x_m2_ss"
echo "@@ID@ fine_ss = $&fine"
reset
tran 0.01p {tsplit} 0 $fine
let ir = -i(vss)
let vr = v(VSS) - v(VSS)[0]
meas tran x_ilk1_ss avg ir from={lfrom} to={ton}
let ie = ir - x_ilk1_ss - ($gk) * vr
let te = ie * (time - {tmid})
meas tran x_q1_ss integ ie from={ton} to={tsplit}
meas tran x_m1_ss integ te from={ton} to={tsplit}
echo "@@ID@ q1_ss = $&x_q1_ss"
echo "@@ID@ m1_ss = $&x_m1_ss"
