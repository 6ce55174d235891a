MOCIR both-open: both branches pushed off VOUT in opposite directions
* ==============================================================================
* both_open.sp    Release of both gates after 64 cycles open
* ==============================================================================

.include $ROOT/benches/rig.spice

.param push      = 0.3u
.param t_push_a  = 1u
.param t_push_b  = 1.5u
.param t_release = 7.5u

* Supplies through 1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1

* Reset at 0.2 us, from 50 ohm
Vrst rst_s 0 pwl(0 0 0.2u 0 0.2005u {vddd})
Rrst rst_s rst_n 50

* Opposite pushes
* 0.3 uA into R3 moves a core output by about 55 mV, far outside the 16 mV
* window. A rises first and opens at once; B then falls while A is open, so
* B opens too and both trips stay high with diff, a state that no window
* rule ends. Both pushes hold until t_release.
Ipush_a 0 xtop.xa.vinit pwl(0 0 {t_push_a} 0 {t_push_a + 20n} {push} {t_release} {push} {t_release + 20n} 0)
Ipush_b xtop.xb.vinit 0 pwl(0 0 {t_push_b} 0 {t_push_b + 20n} {push} {t_release} {push} {t_release + 20n} 0)

.control
set num_threads=1
set xtrtol=20
save v(vout) v(iso_a) v(iso_b) v(xtop.xa.en) v(xtop.xb.en) v(xtop.vbuf_a) v(xtop.vbuf_b) v(vdda)
tran 1n 10u

* Run length
* A run that ngspice ended early prints where it stopped and no figure.
let reached = 0
let reached = time[length(time) - 1]
let reached_us = reached * 1e6
let complete = reached gt 9.999u

let last = length(time) - 1
let half = v(vdda)[last] / 2

* Both open, then the release
meas tran t_open_a  when v(iso_a)=$&half rise=1 from=1u
meas tran t_open_b  when v(iso_b)=$&half rise=1 from=1.5u
meas tran iso_a_at_b find v(iso_a) at=$&t_open_b
meas tran t_close_a when v(iso_a)=$&half fall=1 from=$&t_open_b
meas tran t_close_b when v(iso_b)=$&half fall=1 from=$&t_open_b
let both_open = iso_a_at_b gt half
let cycles_a = (t_close_a - t_open_b) * 16e6
let cycles_b = (t_close_b - t_open_b) * 16e6
let cycles = cycles_a
if cycles_b gt cycles_a
  let cycles = cycles_b
end

* Still closed while both pushes hold, and at the end
meas tran iso_a_held find v(iso_a) at=7.4u
meas tran iso_b_held find v(iso_b) at=7.4u
let closed_held = (iso_a_held lt half) + (iso_b_held lt half)
let closed_end = (v(iso_a)[last] lt half) + (v(iso_b)[last] lt half)
let vbuf_mean = (v(xtop.vbuf_a)[last] + v(xtop.vbuf_b)[last]) / 2
let vout_error = abs(v(vout)[last] - vbuf_mean) * 1e3

if complete
  echo "both_open = $&both_open"
  echo "release_cycles = $&cycles"
  echo "closed_while_pushed = $&closed_held"
  echo "closed_end = $&closed_end"
  echo "vout_error_end_mv = $&vout_error"
else
  echo "stopped_at_us = $&reached_us"
end
.endc

.end
