MOCIR model block: isolation switch, gate driver and hold capacitor
* ==============================================================================
* switch.sp    Branch resistance, switching charge and hold capacitance
* ==============================================================================

* The merged output's level at every corner lies within a few mV of this.
.param out_level = 0.6

* Supplies through 1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1

* Branch resistance
* 1 mV across a closed switch at the output level.
Vr_in  r_in  0 {out_level + 0.5m}
Vr_out r_out 0 {out_level - 0.5m}
Xr     r_in r_out vdda 0 vdda 0 iso_switch

* Switching charge and hold capacitance
* The gate opens at 100 ns and closes at 1.6 us, driven as the sequencer's
* output pin drives it. The buffer side sits at the output level, and VOUT
* holds on the hold capacitor, the load and the other branch's open switch.
* While the gate is open a 1 uA, 1 us pulse puts 1 pC on VOUT. A second cout
* instance in the same deck made VOUT leak hundreds of nA at the operating
* point, so one load serves both figures.
Viso    iso_s 0 pwl(0 0 100n 0 100.05n {vddd} 1.6u {vddd} 1.60005u 0)
Xpin    iso iso_s vddd 0 sg13g2_buf_1
Xdrive  vdda 0 iso en en_b tg_drive
Vq_in   q_in 0 {out_level}
Xq      q_in q_out en en_b vdda 0 iso_switch
Xother  q_in q_out 0 vdda vdda 0 iso_switch
Xhold   q_out 0 cout
Xldo    q_out 0 cap_cmim w=25.8u l=25.8u
Ipulse  0 q_out pulse(0 1u 400n 1n 1n 1u 10u)

.control
set num_threads=1
op
let r_branch = 1m / abs(i(vr_in))
echo "r_branch = $&r_branch"

save v(iso_s) v(iso) v(en) v(q_out) v(vdda) v(vddd)
tran 0.05n 1.7u
let half_d = v(vddd)[0] / 2
let half_a = v(vdda)[0] / 2
meas tran t_iso when v(iso_s)=$&half_d rise=1
meas tran t_en  when v(en)=$&half_a fall=1
meas tran t_iso_back when v(iso_s)=$&half_d fall=1
meas tran t_en_back  when v(en)=$&half_a rise=1
meas tran v_before_open  find v(q_out) at=90n
meas tran v_after_open   find v(q_out) at=150n
meas tran v_before_close find v(q_out) at=1.59u
meas tran v_after_close  find v(q_out) at=1.61u
meas tran c_start find v(q_out) at=390n
meas tran c_end   find v(q_out) at=1.5u
let drive_ns = (t_en - t_iso) * 1e9
let drive_back_ns = (t_en_back - t_iso_back) * 1e9
let c_hold = 1p / (c_end - c_start)
let q_open = (v_after_open - v_before_open) * c_hold
let q_close = (v_after_close - v_before_close) * c_hold
echo "drive_ns = $&drive_ns"
echo "drive_back_ns = $&drive_back_ns"
echo "c_hold = $&c_hold"
echo "q_open = $&q_open"
echo "q_close = $&q_close"
.endc

.end
