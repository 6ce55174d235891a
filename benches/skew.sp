MOCIR skew: core B stopped through reset and restarted after it
* ==============================================================================
* skew.sp    Gates and VOUT after the cores start apart
* ==============================================================================

.include $ROOT/benches/rig.spice

* Supplies through 1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1

* Reset until 3 us, from 50 ohm
Vrst rst_s 0 pwl(0 0 3u 0 3.0005u {vddd})
Rrst rst_s rst_n 50

* Core B held off
* From 0.1 us a 1 kohm path from VDDA to B's mirror gate stops core B, as a
* slow core or a brown-out without reset would, and fades out between 4 and
* 5 us. Reset is released at 3 us with core B down and both gates closed onto
* the two branches, so the sequencer starts with one core up and one down.
Bhold vdda xtop.xb.pg I = (v(vdda) - v(xtop.xb.pg)) * 1m * max(0, min(min(1, (time - 1e-7) * 1e7), 5 - time * 1e6))

.control
set num_threads=1
set xtrtol=20
save v(vout) v(xtop.vbuf_a) v(xtop.vbuf_b) v(xtop.xa.vinit) v(xtop.xb.vinit)
+ v(iso_a) v(iso_b) v(xtop.xa.en) v(xtop.xb.en) v(vdda)
tran 1n 12u

* Run length
* A run that ngspice ended early prints where it stopped and no figure.
let reached = 0
let reached = time[length(time) - 1]
let reached_us = reached * 1e6
let complete = reached gt 11.999u

let last = length(time) - 1
let half = v(vdda)[last] / 2

* Gates and VOUT at the end
let gate_a = v(xtop.xa.en)[last] gt half
let gate_b = v(xtop.xb.en)[last] gt half
let gates_closed = gate_a + gate_b
let vbuf_mean = (v(xtop.vbuf_a)[last] + v(xtop.vbuf_b)[last]) / 2
let vout_final = v(vout)[last]
let vbuf_a_final = v(xtop.vbuf_a)[last]
let vbuf_b_final = v(xtop.vbuf_b)[last]
let vout_error = abs(vout_final - vbuf_mean) * 1e3

* Both cores up at the end
* A stopped core leaves its buffer without bias, and the buffer output then
* follows VOUT through the closed gate, so the gates and VOUT alone do not
* show it. The two core outputs must end within the 16 mV window half-width.
let core_a_final = v(xtop.xa.vinit)[last]
let core_b_final = v(xtop.xb.vinit)[last]
let core_gap = abs(core_a_final - core_b_final) * 1e3

* State at reset release
meas tran vout_reset   find v(vout)         at=3u
meas tran vbuf_b_reset find v(xtop.vbuf_b)  at=3u
meas tran core_b_reset find v(xtop.xb.vinit) at=3u
meas tran iso_a_peak   max  v(iso_a) from=3u to=12u
meas tran iso_b_peak   max  v(iso_b) from=3u to=12u

if complete
  echo "gates_closed_end = $&gates_closed"
  echo "gate_a_closed_end = $&gate_a"
  echo "gate_b_closed_end = $&gate_b"
  echo "vout_error_mv = $&vout_error"
  echo "core_gap_mv = $&core_gap"
  echo "core_a_final_v = $&core_a_final"
  echo "core_b_final_v = $&core_b_final"
  echo "vout_final_v = $&vout_final"
  echo "vbuf_a_final_v = $&vbuf_a_final"
  echo "vbuf_b_final_v = $&vbuf_b_final"
  echo "vout_reset_v = $&vout_reset"
  echo "vbuf_b_reset_v = $&vbuf_b_reset"
  echo "core_b_reset_v = $&core_b_reset"
  echo "iso_a_peak_v = $&iso_a_peak"
  echo "iso_b_peak_v = $&iso_b_peak"
else
  echo "stopped_at_us = $&reached_us"
end
.endc

.end
