MOCIR two_strikes: a mirror-gate strike on A, then a strike on B
* ==============================================================================
* two_strikes.sp    Second branch struck while the first is isolated
* ==============================================================================

* 1 pC raises branch A's mirror gate at 0.5 us, which throws core A off its
* level for microseconds, and 200 fC raises branch B's core output 1 us
* later, while A is still isolated. B must be isolated too, VOUT must hold
* on the hold capacitor, and both gates must end closed.

.include $ROOT/benches/rig.spice

.param t_a  = 0.5u
.param t_b  = 1.5u
.param pk_a = {1p / 200p}
.param pk_b = {200f / 200p}

* Supplies through 1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1

* Reset at 0.2 us, from 50 ohm
Vrst rst_s 0 pwl(0 0 0.2u 0 0.2005u {vddd})
Rrst rst_s rst_n 50

* Strikes
Ia 0 xtop.xa.pg    exp(0 {pk_a} {t_a} 20p {t_a + 20p} 200p)
Ib 0 xtop.xb.vinit exp(0 {pk_b} {t_b} 20p {t_b + 20p} 200p)

* Time marks
* ngspice sets no breakpoint for an exp source, so this unconnected PWL
* forces time points at each strike.
Vmark mark 0 pwl(0 0 {t_a} 0 {t_a + 20p} 1 {t_a + 200p} 0 {t_b} 0 {t_b + 20p} 1 {t_b + 200p} 0)
Rmark mark 0 1k

.control
set num_threads=1
set xtrtol=20
save v(vout) v(xtop.xa.en) v(xtop.xb.en) v(xtop.ok_a) v(xtop.ok_b) v(xtop.xa.vinit)
+ v(xtop.xb.vinit) v(vdda)
tran 1n 14.5u

* Run length
* A run that ngspice ended early prints where it stopped and no figure.
let reached = 0
let reached = time[length(time) - 1]
let reached_us = reached * 1e6
let complete = reached gt 14.499u
let half = v(vdda)[0] / 2

meas tran level find v(vout) at=0.49u
meas tran t_open_a  when v(xtop.xa.en)=$&half fall=1 from=0.5u
meas tran t_open_b  when v(xtop.xb.en)=$&half fall=1 from=1.5u
meas tran t_close_a when v(xtop.xa.en)=$&half rise=last from=0.5u
meas tran t_close_b when v(xtop.xb.en)=$&half rise=last from=1.5u
meas tran en_a_at_b find v(xtop.xa.en) at=$&t_open_b
meas tran ok_a_min  min v(xtop.ok_a) from=0.5u to=14.5u
meas tran vout_max  max v(vout) from=0.5u to=14.5u
meas tran vout_min  min v(vout) from=0.5u to=14.5u
meas tran vout_end  find v(vout) at=14.45u
meas tran en_a_end  find v(xtop.xa.en) at=14.45u
meas tran en_b_end  find v(xtop.xb.en) at=14.45u

let detect_a = (t_open_a - 0.5u) * 1e9
let detect_b = (t_open_b - 1.5u) * 1e9
let both_open = en_a_at_b lt half
let core_a_stopped = ok_a_min lt half
let dev_up = (vout_max - level) * 1e3
let dev_down = (level - vout_min) * 1e3
let dev = dev_up
if dev_down > dev_up
  let dev = dev_down
end
let closed_end = (en_a_end gt half) + (en_b_end gt half)
let close_a_us = t_close_a * 1e6
let close_b_us = t_close_b * 1e6
let end_error = abs(vout_end - level) * 1e3

if complete
  echo "detect_a_ns = $&detect_a"
  echo "detect_b_ns = $&detect_b"
  echo "both_open = $&both_open"
  echo "core_a_stopped = $&core_a_stopped"
  echo "close_a_us = $&close_a_us"
  echo "close_b_us = $&close_b_us"
  echo "peak_dev_mv = $&dev"
  echo "gates_closed_end = $&closed_end"
  echo "vout_end_error_mv = $&end_error"
else
  echo "stopped_at_us = $&reached_us"
end
.endc

.end
