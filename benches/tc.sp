MOCIR tc: merged output over -40 to 125 C
* ==============================================================================
* tc.sp    Box temperature coefficient of VOUT
* ==============================================================================

.include $ROOT/benches/rig.spice

* Supplies, reset held so both gates stay closed
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1
Vrst rst_n 0 0

.control
set num_threads=1
save v(vout) v(xtop.xa.vinit) v(xtop.xb.vinit)
dc temp -40 125 5

let vmax = vecmax(v(vout))
let vmin = vecmin(v(vout))
let vmean = mean(v(vout))
let box = (vmax - vmin) / (vmean * 165) * 1e6
let core_a_box = (vecmax(v(xtop.xa.vinit)) - vecmin(v(xtop.xa.vinit))) / (mean(v(xtop.xa.vinit)) * 165) * 1e6
meas dc vout_cold find v(vout) at=-40
meas dc vout_room find v(vout) at=25
meas dc vout_hot  find v(vout) at=125

wrdata tc_curve.dat v(vout) v(xtop.xa.vinit)
echo "box_ppm_per_c = $&box"
echo "core_a_box_ppm_per_c = $&core_a_box"
echo "vout_cold_v = $&vout_cold"
echo "vout_room_v = $&vout_room"
echo "vout_hot_v = $&vout_hot"
.endc

.end
