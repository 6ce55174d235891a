MOCIR skew: one core held down through reset and restarted after it
* ==============================================================================
* skew.sp    Dead-core isolation and restart, either branch
* ==============================================================================

.include $ROOT/benches/rig.spice

* skew_branch (1 for A, 2 for B) comes from the run.
.param hold_a = {skew_branch == 1 ? 1 : 0}
.param hold_b = {skew_branch == 2 ? 1 : 0}

* Supplies through 1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1

* Branch select, read back by the measures
Vselect select 0 {skew_branch}

* Reset until 1 us, from 50 ohm
Vrst rst_s 0 pwl(0 0 1u 0 1.0005u {vddd})
Rrst rst_s rst_n 50

* Core held off
* From 0.1 us a 1 kohm path from VDDA to the mirror gate stops one core, as
* a slow core or a brown-out would, and fades out between 7 and 8 us. Reset
* is released at 1 us with that core down.
Bhold_a vdda xtop.xa.pg I = {hold_a} * (v(vdda) - v(xtop.xa.pg)) * 1m * max(0, min(min(1, (time - 1e-7) * 1e7), 8 - time * 1e6))
Bhold_b vdda xtop.xb.pg I = {hold_b} * (v(vdda) - v(xtop.xb.pg)) * 1m * max(0, min(min(1, (time - 1e-7) * 1e7), 8 - time * 1e6))

.control
set num_threads=1
set xtrtol=20
save v(vout) v(select) v(xtop.vbuf_a) v(xtop.vbuf_b) v(xtop.xa.vinit) v(xtop.xb.vinit)
+ v(iso_a) v(iso_b) v(xtop.xa.en) v(xtop.xb.en) v(xtop.ok_a) v(xtop.ok_b) v(vdda)
tran 1n 14u

* Run length
* A run that ngspice ended early prints where it stopped and no figure.
let reached = 0
let reached = time[length(time) - 1]
let reached_us = reached * 1e6
let complete = reached gt 13.999u

let last = length(time) - 1
let half = v(vdda)[last] / 2
let branch_b = v(select)[0] - 1

* Held branch and live branch
let iso_dead = (1 - branch_b) * v(iso_a) + branch_b * v(iso_b)
let iso_live = (1 - branch_b) * v(iso_b) + branch_b * v(iso_a)
let ok_dead = (1 - branch_b) * v(xtop.ok_a) + branch_b * v(xtop.ok_b)
let vbuf_live = (1 - branch_b) * v(xtop.vbuf_b) + branch_b * v(xtop.vbuf_a)
let core_dead = (1 - branch_b) * v(xtop.xa.vinit) + branch_b * v(xtop.xb.vinit)
let core_live = (1 - branch_b) * v(xtop.xb.vinit) + branch_b * v(xtop.xa.vinit)

* While the core is down after reset
* The dead branch must be isolated within 100 ns of reset release and stay
* so, the live one must stay connected, and VOUT must follow the live branch.
meas tran dead_iso_min min iso_dead from=1.1u to=6.9u
meas tran live_iso_max max iso_live from=1.1u to=6.9u
meas tran ok_dead_max  max ok_dead  from=1.1u to=6.9u
meas tran vout_down    find v(vout) at=6.9u
meas tran live_down    find vbuf_live at=6.9u
let dead_isolated = dead_iso_min gt half
let live_connected = live_iso_max lt half
let vout_live_error = abs(vout_down - live_down) * 1e3

* Restart of the held core
* The core is back when its output is within 1 % of the live core's.
let core_error = abs(core_dead - core_live) - 0.01 * core_live
meas tran t_back when core_error=0 fall=last from=7u to=14u
let restart = -1
let restart = (t_back - 7u) * 1e6

* Gates and VOUT at the end
let gate_a = v(xtop.xa.en)[last] gt half
let gate_b = v(xtop.xb.en)[last] gt half
let gates_closed = gate_a + gate_b
let vbuf_mean = (v(xtop.vbuf_a)[last] + v(xtop.vbuf_b)[last]) / 2
let vout_final = v(vout)[last]
let vout_error = abs(vout_final - vbuf_mean) * 1e3
let core_gap = abs(core_dead[last] - core_live[last]) * 1e3

if complete
  echo "dead_isolated = $&dead_isolated"
  echo "live_connected = $&live_connected"
  echo "vout_live_error_mv = $&vout_live_error"
  echo "ok_dead_max_v = $&ok_dead_max"
  echo "restart_us = $&restart"
  echo "gates_closed_end = $&gates_closed"
  echo "vout_error_mv = $&vout_error"
  echo "core_gap_mv = $&core_gap"
  echo "vout_final_v = $&vout_final"
else
  echo "stopped_at_us = $&reached_us"
end
.endc

.end
