MOCIR strike: every strike node of one branch, both signs
* ==============================================================================
* strike.sp    Strike peak deviation over the three strike nodes
* ==============================================================================

.include $ROOT/benches/rig.spice

* strike_branch (1 for A, 2 for B) and strike_fc come from the run.
.param strike_pk = {strike_fc * 1f / 200p}
.param pk_a      = {strike_branch == 1 ? strike_pk : 0}
.param pk_b      = {strike_branch == 2 ? strike_pk : 0}

* Supplies through 1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1

* Branch select, read back by the measures
Vselect select 0 {strike_branch}

* Reset at 0.2 us, from 50 ohm
Vrst rst_s 0 pwl(0 0 0.2u 0 0.2005u {vddd})
Rrst rst_s rst_n 50

* Strikes, 1.6 us apart
* Core output, first-stage output and mirror gate, each raised then lowered.
* A strike's gate opens within 50 ns and recloses about 1.3 us after it at tt
* (function run), so each strike meets a settled circuit.
Ia1 0 xtop.xa.vinit exp(0 {pk_a} 0.5u 20p 0.50002u 200p)
Ia2 xtop.xa.vinit 0 exp(0 {pk_a} 2.1u 20p 2.10002u 200p)
Ia3 0 xtop.xa.xcore.a1 exp(0 {pk_a} 3.7u 20p 3.70002u 200p)
Ia4 xtop.xa.xcore.a1 0 exp(0 {pk_a} 5.3u 20p 5.30002u 200p)
Ia5 0 xtop.xa.pg exp(0 {pk_a} 6.9u 20p 6.90002u 200p)
Ia6 xtop.xa.pg 0 exp(0 {pk_a} 8.5u 20p 8.50002u 200p)
Ib1 0 xtop.xb.vinit exp(0 {pk_b} 0.5u 20p 0.50002u 200p)
Ib2 xtop.xb.vinit 0 exp(0 {pk_b} 2.1u 20p 2.10002u 200p)
Ib3 0 xtop.xb.xcore.a1 exp(0 {pk_b} 3.7u 20p 3.70002u 200p)
Ib4 xtop.xb.xcore.a1 0 exp(0 {pk_b} 5.3u 20p 5.30002u 200p)
Ib5 0 xtop.xb.pg exp(0 {pk_b} 6.9u 20p 6.90002u 200p)
Ib6 xtop.xb.pg 0 exp(0 {pk_b} 8.5u 20p 8.50002u 200p)

* Time marks
* ngspice sets no breakpoint for an exp source and steps over a 200 ps pulse
* at a 5 ns step, so this unconnected PWL forces a time point at each strike.
Vmark mark 0 pwl(0 0 0.5u 0 0.50002u 1 0.5002u 0 2.1u 0 2.10002u 1 2.1002u 0 3.7u 0 3.70002u 1 3.7002u 0 5.3u 0 5.30002u 1 5.3002u 0 6.9u 0 6.90002u 1 6.9002u 0 8.5u 0 8.50002u 1 8.5002u 0)
Rmark mark 0 1k

.control
set num_threads=1
set xtrtol=20
save v(vout) v(select) v(xtop.xa.vinit) v(xtop.xb.vinit) v(xtop.xa.en) v(xtop.xb.en) v(vdda)
tran 1n 10.1u

* Run length
* A run that ngspice ended early prints where it stopped and no figure.
let reached = 0
let reached = time[length(time) - 1]
let reached_us = reached * 1e6
let complete = reached gt 10.099u

let half = v(vdda)[0] / 2

* Merged output against its level before the first strike
meas tran vout_level find v(vout) at=0.45u
meas tran vout_max   max  v(vout) from=0.45u to=10.1u
meas tran vout_min   min  v(vout) from=0.45u to=10.1u
let dev_up = (vout_max - vout_level) * 1e3
let dev_down = (vout_level - vout_min) * 1e3
let dev = dev_up
if dev_down > dev_up
  let dev = dev_down
end

* Restart after the mirror-gate strikes
* The struck core is back when its output is within 1 % of its level before.
let branch_b = v(select)[0] - 1
let core = (1 - branch_b) * v(xtop.xa.vinit) + branch_b * v(xtop.xb.vinit)
meas tran core_level find core at=0.45u
let tolerance = 0.01 * core_level
let error = abs(core - core_level)
let restart = 0
meas tran error5 max error from=6.9u to=8.45u
if error5 > tolerance
  meas tran t_back5 when error=$&tolerance fall=last from=6.9u to=8.45u
  let restart = (t_back5 - 6.9u) * 1e6
end
meas tran error6 max error from=8.5u to=10.05u
if error6 > tolerance
  meas tran t_back6 when error=$&tolerance fall=last from=8.5u to=10.05u
  let restart6 = (t_back6 - 8.5u) * 1e6
  if restart6 > restart
    let restart = restart6
  end
end

if complete
  echo "peak_dev_mv = $&dev"
  echo "peak_dev_up_mv = $&dev_up"
  echo "peak_dev_down_mv = $&dev_down"
  echo "vout_v = $&vout_level"
  echo "restart_us = $&restart"
else
  echo "stopped_at_us = $&reached_us"
end
.endc

.end
