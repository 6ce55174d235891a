MOCIR psrr: VDDA ripple to the merged output
* ==============================================================================
* psrr.sp    Supply rejection of VOUT at 10 kHz
* ==============================================================================

.include $ROOT/benches/rig.spice

* Supplies, ripple on VDDA, reset held so both gates stay closed
Vdda vdda_s 0 dc {vdd} ac 1
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1
Vrst rst_n 0 0

.control
set num_threads=1
save v(vout) v(vdda) v(xtop.xa.pg) v(xtop.xa.vinit) v(xtop.vbuf_a)
ac dec 10 100 10meg

let gain = abs(v(vout) / v(vdda))
let psrr = -db(v(vout) / v(vdda))
let pg_follow = abs(v(xtop.xa.pg) / v(vdda))
let core_psrr = -db(v(xtop.xa.vinit) / v(vdda))
meas ac psrr_10k find psrr at=10k
meas ac pg_10k find pg_follow at=10k
meas ac core_10k find core_psrr at=10k
meas ac psrr_100 find psrr at=100

wrdata psrr_curve.dat psrr
echo "psrr_10k_db = $&psrr_10k"
echo "psrr_100_db = $&psrr_100"
echo "core_psrr_10k_db = $&core_10k"
echo "mirror_gate_follow_10k = $&pg_10k"
.endc

.end
