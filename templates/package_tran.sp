* FUGUE {what} behind the package at {corner}
{header}
{includes}
vsup VDD 0 {vdd}
vgnd VSS 0 0
* package: each rail's bondwire, and the decoupling on the die
rpkg_vdd VDD pkg_vdd {rpkg}
lpkg_vdd pkg_vdd VDD_DIE {lpkg}
rpkg_vss VSS pkg_vss {rpkg}
lpkg_vss pkg_vss VSS_DIE {lpkg}
{decoupling}
{sources}
{circuit}
{ic}
.option noinit klu {options}
.control
set wr_singlescale
{points}
.endc
.end
*@point
tran {tstep} {tstop} 0 {maxstep}
let bvdd = v(VDD_DIE) - v(VDD)
let bvss = v(VSS_DIE)
let ivdd = i(lpkg_vdd)
let ivss = -i(lpkg_vss)
let steps = length(time)
echo "@@ID@ steps = $&steps"
{measures}
wrdata @ID@.w bvdd bvss ivdd ivss
