MOCIR startup: both supplies ramped from zero in 10 us
* ==============================================================================
* startup.sp    Core settling and gate states at power-up
* ==============================================================================

.include $ROOT/benches/rig.spice

* Supplies, 0 to vdd in 10 us through 1 ohm
Vdda vdda_s 0 pwl(0 0 10u {vdd})
Rdda vdda_s vdda 1
Vddd vddd_s 0 pwl(0 0 10u {vddd})
Rddd vddd_s vddd 1

* Reset from VDDD through an RC of 2 us
Rrst vddd rst_n 200k
Crst rst_n 0 10p

.control
set num_threads=1
set xtrtol=20
save v(vout) v(xtop.vbuf_a) v(xtop.vbuf_b) v(xtop.xa.vinit) v(xtop.xb.vinit) v(iso_a) v(iso_b) v(xtop.xa.en) v(xtop.xb.en) v(vdda)
tran 1n 25u uic

* Run length
* A run that ngspice ended early prints where it stopped and no figure.
let reached = 0
let reached = time[length(time) - 1]
let reached_us = reached * 1e6
let complete = reached gt 24.999u

* Settling of each core to 1 % of its final value, from the start of the ramp
let final_a = v(xtop.xa.vinit)[length(time) - 1]
let final_b = v(xtop.xb.vinit)[length(time) - 1]
let error_a = abs(v(xtop.xa.vinit) - final_a) - 0.01 * final_a
let error_b = abs(v(xtop.xb.vinit) - final_b) - 0.01 * final_b
meas tran settle_a when error_a=0 fall=last
meas tran settle_b when error_b=0 fall=last
let settle_a_us = -1
let settle_b_us = -1
let settle_a_us = settle_a * 1e6
let settle_b_us = settle_b * 1e6
let settle = settle_a_us
if settle_b_us > settle_a_us
  let settle = settle_b_us
end
let found = (settle_a_us ge 0) * (settle_b_us ge 0)

* Merged output and gates at the end
let final_vout = v(vout)[length(time) - 1]
let error_vout = abs(v(vout) - final_vout) - 0.01 * final_vout
meas tran settle_vout when error_vout=0 fall=last
let vout_settle = settle_vout * 1e6
let half = v(vdda)[length(time) - 1] / 2
let gate_a = v(xtop.xa.en)[length(time) - 1] gt half
let gate_b = v(xtop.xb.en)[length(time) - 1] gt half
let gates_closed = gate_a + gate_b
let vbuf_mean = (v(xtop.vbuf_a)[length(time) - 1] + v(xtop.vbuf_b)[length(time) - 1]) / 2
let vout_error = abs(final_vout - vbuf_mean) * 1e3
meas tran iso_a_peak max v(iso_a) from=0 to=25u
meas tran iso_b_peak max v(iso_b) from=0 to=25u

if complete
  if found
    echo "settle_us = $&settle"
  end
  echo "settle_a_us = $&settle_a_us"
  echo "settle_b_us = $&settle_b_us"
  echo "vout_settle_us = $&vout_settle"
  echo "vout_final_v = $&final_vout"
  echo "gates_closed_end = $&gates_closed"
  echo "vout_error_mv = $&vout_error"
  echo "gate_a_closed_end = $&gate_a"
  echo "gate_b_closed_end = $&gate_b"
  echo "iso_a_peak_v = $&iso_a_peak"
  echo "iso_b_peak_v = $&iso_b_peak"
else
  echo "stopped_at_us = $&reached_us"
end
.endc

.end
