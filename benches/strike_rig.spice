* ==============================================================================
* strike_rig.spice    Strike schedule, supplies and judgement for strike decks
* ==============================================================================
* The including deck sets slot_NAME for every strike node, n_strikes and
* gap_us, the time between strikes in us; strike_branch (1 for A, 2 for B)
* and strike_fc come from the run.

.include $ROOT/benches/rig.spice
.include $ROOT/benches/strike_sources.spice

.param t_first   = 0.5u
.param t_gap     = {gap_us * 1u}
.param strike_pk = {strike_fc * 1f / 200p}
.param pk_a      = {strike_branch == 1 ? strike_pk : 0}
.param pk_b      = {strike_branch == 2 ? strike_pk : 0}
.param t_stop    = {t_first + n_strikes * t_gap}

* Supplies through 1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1

* Reset at 0.2 us, from 50 ohm
Vrst rst_s 0 pwl(0 0 0.2u 0 0.2005u {vddd})
Rrst rst_s rst_n 50

* Schedule, read back by the control block
Vselect  select  0 {strike_branch}
Vstrikes strikes 0 {n_strikes}
Vfirst   first   0 {t_first}
Vgap     gap     0 {t_gap}

.tran 1n {t_stop}

.control
set num_threads=1
set xtrtol=20
save v(vout) v(select) v(strikes) v(first) v(gap) v(vdda)
+ v(xtop.xa.vinit) v(xtop.xb.vinit) v(xtop.xa.en) v(xtop.xb.en) v(xtop.ok_a) v(xtop.ok_b)
run

* Run length
* A run that ngspice ended early prints where it stopped and no figure.
let strikes = v(strikes)[0]
let first = v(first)[0]
let gap = v(gap)[0]
let stop = first + strikes * gap
let reached = 0
let reached = time[length(time) - 1]
let reached_us = reached * 1e6
let complete = reached gt (stop - 1n)

* Struck branch
let branch_b = v(select)[0] - 1
let half = v(vdda)[0] / 2
let gate = (1 - branch_b) * v(xtop.xa.en) + branch_b * v(xtop.xb.en)
let core = (1 - branch_b) * v(xtop.xa.vinit) + branch_b * v(xtop.xb.vinit)
let running = (1 - branch_b) * v(xtop.ok_a) + branch_b * v(xtop.ok_b)

* Each strike against its own starting point
* A strike must meet a settled circuit: the struck gate closed and VOUT
* within 0.5 mV of the level the previous strike started from. Its peak is
* taken against VOUT just before it; the return time is the last time VOUT
* is 1 mV or more away; the core is back once its output is within 1 % of
* its level before the strike. A core still away at the next slot fails.
let worst_peak = 0
let worst_return = 0
let worst_back = 0
let worst_restart = 0
let unsettled = 0
let not_back = 0
let stopped_cores = 0
let previous = 0
let index = 0
while index < strikes
  let t_strike = first + index * gap
  let t_before = t_strike - 10n
  let t_after = t_strike + gap - 10n
  let number = index + 1
  if complete

    meas tran level find v(vout) at=$&t_before
    meas tran gate_before find gate at=$&t_before
    meas tran core_level find core at=$&t_before
    let settled = gate_before gt half
    if index > 0
      let settled = settled * (abs(level - previous) le 0.5m)
    end
    let unsettled = unsettled + (1 - settled)
    let previous = level

    let deviation = abs(v(vout) - level)
    meas tran peak max deviation from=$&t_strike to=$&t_after
    meas tran deviation_end find deviation at=$&t_after
    let back_time = 0
    if peak > 1m
      let back_time = -1
      if deviation_end < 1m
        meas tran t_return when deviation=1m fall=last from=$&t_strike to=$&t_after
        let back_time = t_return - t_strike
      end
    end

    let core_error = abs(core - core_level) - 0.01 * core_level
    meas tran core_error_max max core_error from=$&t_strike to=$&t_after
    meas tran core_error_end find core_error at=$&t_after
    meas tran running_min min running from=$&t_strike to=$&t_after
    let core_back = 0
    if core_error_max > 0
      let core_back = -1
      if core_error_end < 0
        meas tran t_core when core_error=0 fall=last from=$&t_strike to=$&t_after
        let core_back = t_core - t_strike
      end
    end
    let stopped = running_min lt half
    let stopped_cores = stopped_cores + stopped

    let peak_mv = peak * 1e3
    let back_us = back_time * 1e6
    let core_us = core_back * 1e6
    echo "peak_mv_$&number = $&peak_mv"
    echo "vout_back_us_$&number = $&back_us"
    echo "core_back_us_$&number = $&core_us"
    echo "core_stopped_$&number = $&stopped"
    echo "settled_$&number = $&settled"

    if peak > worst_peak
      let worst_peak = peak
    end
    if back_time lt 0
      let not_back = not_back + 1
    end
    if core_back lt 0
      let not_back = not_back + 1
    end
    if back_time > worst_return
      let worst_return = back_time
    end
    if core_back > worst_back
      let worst_back = core_back
    end
    if stopped
      if core_back > worst_restart
        let worst_restart = core_back
      end
    end
  end
  let index = index + 1
end

let worst_peak_mv = worst_peak * 1e3
let worst_return_us = worst_return * 1e6
let worst_back_us = worst_back * 1e6
let worst_restart_us = worst_restart * 1e6
if complete
  echo "unsettled_strikes = $&unsettled"
  echo "not_back = $&not_back"
  echo "stopped_cores = $&stopped_cores"
  echo "vout_back_us = $&worst_return_us"
  echo "core_back_us = $&worst_back_us"
  echo "restart_us = $&worst_restart_us"
  if unsettled + not_back < 0.5
    echo "peak_dev_mv = $&worst_peak_mv"
  end
else
  echo "stopped_at_us = $&reached_us"
end
.endc
