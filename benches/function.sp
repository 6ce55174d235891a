MOCIR function: 200 fC at branch A's core output, both signs
* ==============================================================================
* function.sp    Whole macro through a strike on branch A
* ==============================================================================

.include $ROOT/benches/rig.spice

.param strike_q  = 200f
.param t_first   = 0.5u
.param t_second  = 2.5u
.param strike_pk = {strike_q / 200p}

* Supplies through 1 ohm
Vdda  vdda_s 0 {vdd}
Rdda  vdda_s vdda 1
Vddd  vddd_s 0 {vddd}
Rddd  vddd_s vddd 1

* Reset at 0.2 us, from 50 ohm
Vrst  rst_s 0 pwl(0 0 0.2u 0 0.2005u {vddd})
Rrst  rst_s rst_n 50

* Strikes
* Positive charge first, then negative, each a 20 ps / 200 ps double exponential.
Ipos 0 xtop.xa.vinit exp(0 {strike_pk} {t_first} 20p {t_first + 20p} 200p)
Ineg xtop.xa.vinit 0 exp(0 {strike_pk} {t_second} 20p {t_second + 20p} 200p)

* Time marks
* ngspice sets no breakpoint for an exp source and steps over a 200 ps pulse
* at a 5 ns step, so this unconnected PWL forces a time point at each strike.
Vmark mark 0 pwl(0 0 {t_first} 0 {t_first + 20p} 1 {t_first + 200p} 0 {t_second} 0 {t_second + 20p} 1 {t_second + 200p} 0)
Rmark mark 0 1k

.control
set num_threads=1
* Step
* The main job's runs are short, so they take ngspice's default truncation
* tolerance and a 0.5 ns step cap. xtrtol keeps it with the event-driven
* sequencer, where ngspice would otherwise drop to a truncation tolerance
* of 1; trtol serves the all-transistor record of the same deck.
option trtol=7
set xtrtol=7
save v(vout) v(xtop.xa.en) v(xtop.xb.en) v(xtop.xa.vinit) v(xtop.vbuf_a) v(xtop.vbuf_b)
+ v(xtop.hi_a) v(xtop.lo_a) v(xtop.hi_d) v(xtop.lo_d) v(iso_a) v(iso_b) v(vdda)
tran 0.5n 4.5u

* Run length
* A run that ngspice ended early prints where it stopped and no figure.
let reached = 0
let reached = time[length(time) - 1]
let reached_us = reached * 1e6
let complete = reached gt 4.499u

let half = v(vdda)[0] / 2
let trip_a = v(xtop.hi_a) + v(xtop.lo_a)
let diff = v(xtop.hi_d) + v(xtop.lo_d)

* Operating point before the strikes
meas tran vout_level   find v(vout)        at=0.45u
meas tran vbuf_a_level find v(xtop.vbuf_a) at=0.45u
meas tran vbuf_b_level find v(xtop.vbuf_b) at=0.45u
meas tran en_a_before  find v(xtop.xa.en)  at=0.45u
meas tran en_b_before  find v(xtop.xb.en)  at=0.45u

* Detection chain, first strike
meas tran t_diff1  when diff=$&half           rise=1 from=0.5u
meas tran t_trip1  when trip_a=$&half         rise=1 from=0.5u
meas tran t_open1  when v(xtop.xa.en)=$&half  fall=1 from=0.5u
meas tran t_close1 when v(xtop.xa.en)=$&half  rise=1 from=0.5u
meas tran t_back1  when trip_a=$&half         fall=last from=0.5u to=$&t_close1

* Second strike
meas tran t_open2  when v(xtop.xa.en)=$&half  fall=1 from=2.5u
meas tran t_close2 when v(xtop.xa.en)=$&half  rise=1 from=2.5u
meas tran t_back2  when trip_a=$&half         fall=last from=2.5u to=$&t_close2

* Merged output
meas tran vout_max max v(vout) from=0.45u to=4.5u
meas tran vout_min min v(vout) from=0.45u to=4.5u
meas tran en_b_min min v(xtop.xb.en) from=0.45u to=4.5u
meas tran en_a_end find v(xtop.xa.en) at=4.45u

* Detection, worst of the two strikes
* A strike whose gate never opened leaves its time at -1, and the worst is
* then not printed, so the run gives no value.
let detect1 = -1
let detect2 = -1
let detect1 = (t_open1 - 0.5u) * 1e9
let detect2 = (t_open2 - 2.5u) * 1e9
let found = (detect1 ge 0) * (detect2 ge 0)
let detect = detect1
if detect2 > detect1
  let detect = detect2
end
let reclose1 = (t_close1 - t_back1) * 1e9
let reclose2 = (t_close2 - t_back2) * 1e9
let dev_up = (vout_max - vout_level) * 1e3
let dev_down = (vout_level - vout_min) * 1e3
let dev = dev_up
if dev_down > dev_up
  let dev = dev_down
end
let chain_diff = (t_diff1 - 0.5u) * 1e9
let chain_trip = (t_trip1 - 0.5u) * 1e9

if complete
  if found
    echo "detect_ns = $&detect"
  end
  if detect1 ge 0
    echo "detect_pos_ns = $&detect1"
  end
  if detect2 ge 0
    echo "detect_neg_ns = $&detect2"
  end
  echo "chain_diff_ns = $&chain_diff"
  echo "chain_trip_ns = $&chain_trip"
  echo "reclose_pos_ns = $&reclose1"
  echo "reclose_neg_ns = $&reclose2"
  echo "peak_dev_mv = $&dev"
  echo "vout_v = $&vout_level"
  echo "vbuf_a_v = $&vbuf_a_level"
  echo "vbuf_b_v = $&vbuf_b_level"
  echo "gate_a_closed_before = $&en_a_before"
  echo "gate_b_closed_before = $&en_b_before"
  echo "gate_b_min_en = $&en_b_min"
  echo "gate_a_en_end = $&en_a_end"
else
  echo "stopped_at_us = $&reached_us"
end
.endc

.end
