MOCIR supply_step: both supplies stepped at 1 V/us
* ==============================================================================
* supply_step.sp    False isolations across supply edges
* ==============================================================================

.include $ROOT/benches/rig.spice

* Edge times
* vdd to 1.32 V, to 1.08 V and back to vdd at 1 V/us, 0.6 us between edges.
* An edge of zero height still gets 1 ns so the PWL times keep rising.
.param t1  = 0.3u
.param t1e = {t1 + max(abs(1.32 - vdd) * 1u, 1n)}
.param t2  = {t1e + 0.6u}
.param t2e = {t2 + 0.24u}
.param t3  = {t2e + 0.6u}
.param t3e = {t3 + max(abs(vdd - 1.08) * 1u, 1n)}
.param t_end = {t3e + 0.3u}

* Supplies through 1 ohm
Vdda vdda_s 0 pwl(0 {vdd} {t1} {vdd} {t1e} 1.32 {t2} 1.32 {t2e} 1.08 {t3} 1.08 {t3e} {vdd})
Rdda vdda_s vdda 1
Vddd vddd_s 0 pwl(0 {vdd} {t1} {vdd} {t1e} 1.32 {t2} 1.32 {t2e} 1.08 {t3} 1.08 {t3e} {vdd})
Rddd vddd_s vddd 1

* Reset at 0.2 us, from 50 ohm
Vrst rst_s 0 pwl(0 0 0.2u 0 0.2005u {vddd})
Rrst rst_s rst_n 50

* End time, read back by the control block
Vend t_end 0 {t_end}

.control
set num_threads=1
set xtrtol=20
save v(t_end) v(vout) v(iso_a) v(iso_b) v(vddd) v(xtop.vbuf_a) v(xtop.vbuf_b) v(xtop.hi_ref_a) v(xtop.lo_ref_a)

* Solver
* Sparse 1.3 in place of KLU for this deck: KLU has no absolute pivot
* threshold, and on some mismatch samples its operating point failed
* where Sparse 1.3 found one (design notes 1.32). Sparse runs this deck
* about three times slower, so the direct Newton search stops after 50
* iterations, where gmin stepping takes over, and the step is capped at
* 20 ns rather than the print step (design notes 1.42).
option sparse itl1=50
tran 5n 2.3u 0 20n

* Run length
* A run that ngspice ended early prints where it stopped and no figure.
let reached = 0
let reached = time[length(time) - 1]
let reached_us = reached * 1e6
let complete = reached gt 2.299u

* Count every rising edge of either isolation output after reset
let stop = v(t_end)[0]
let threshold = 0.6
let count = 0
let samples = length(time)
let index = 1
let last_a = 0
let last_b = 0
while index < samples
  if time[index] > 0.25u
    if time[index] <= stop
      let now_a = v(iso_a)[index] gt threshold
      let now_b = v(iso_b)[index] gt threshold
      if now_a > last_a
        let count = count + 1
      end
      if now_b > last_b
        let count = count + 1
      end
      let last_a = now_a
      let last_b = now_b
    end
  end
  let index = index + 1
end

* Largest branch difference during the edges
let spread = abs(v(xtop.vbuf_a) - v(xtop.vbuf_b)) * 1e3
meas tran spread_max max spread from=0.3u to=$&stop
meas tran vout_max max v(vout) from=0.3u to=$&stop
meas tran vout_min min v(vout) from=0.3u to=$&stop
let vout_swing = (vout_max - vout_min) * 1e3

* Least margin of the shared pair
* vbuf_b against branch A's ladder edges, without comparator offset; a
* negative margin means diff would rise on an ideal comparator.
let margin = (v(xtop.hi_ref_a) - v(xtop.vbuf_b)) * 1e3
let margin_low = (v(xtop.vbuf_b) - v(xtop.lo_ref_a)) * 1e3
let margin = (margin lt margin_low) * margin + (margin ge margin_low) * margin_low
meas tran diff_margin min margin from=0.3u to=$&stop

if complete
  echo "false_isolations = $&count"
  echo "branch_spread_max_mv = $&spread_max"
  echo "vout_swing_mv = $&vout_swing"
  echo "diff_margin_mv = $&diff_margin"
else
  echo "stopped_at_us = $&reached_us"
end
.endc

.end
