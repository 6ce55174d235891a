MOCIR supply_step_branch: one branch through the supply edges
* ==============================================================================
* supply_step_branch.sp    Largest core and buffer step of one branch per edge
* ==============================================================================
* One branch drives the hold capacitor through its closed gate, with no
* sequencer and no second branch, through the supply_step deck's edges. The
* deck prints, for each edge, the largest move of vinit and vbuf from their
* level just before the edge over the 0.6 us that follow it, and the largest
* move of the buffer's own error (vbuf less vinit). The core's move and the
* buffer's own error are set against the plan's supply budget, 4 mV and
* 3 mV per edge.

.include $ROOT/cells/mocir_branch.spice

* Edge times, as in supply_step.sp
.param t1  = 0.3u
.param t1e = {t1 + max(abs(1.32 - vdd) * 1u, 1n)}
.param t2  = {t1e + 0.6u}
.param t2e = {t2 + 0.24u}
.param t3  = {t2e + 0.6u}
.param t3e = {t3 + max(abs(vdd - 1.08) * 1u, 1n)}
.param t_end = {t3e + 0.6u}

* Supply through 1 ohm
Vdda vdda_s 0 pwl(0 {vdd} {t1} {vdd} {t1e} 1.32 {t2} 1.32 {t2e} 1.08 {t3} 1.08 {t3e} {vdd})
Rdda vdda_s vdda 1

* One branch, gate closed
* The comparators take their second tail from the branch's own nbias, as
* no other branch is present.
Xa vdda 0 vout 0 vbuf hi_ref lo_ref hi lo ok nbias nbias wcode0 wcode1 wcode2 wcode3
+ mocir_branch
Xhold vout 0 cout
Xldo  vout 0 cap_cmim w=25.8u l=25.8u

* Window code 7 (16 mV)
Rw0 vdda wcode0 1k
Rw1 vdda wcode1 1k
Rw2 vdda wcode2 1k
Rw3 0    wcode3 1k

* Edge times, read back by the control block
Vt1 n_t1 0 {t1}
Vt2 n_t2 0 {t2}
Vt3 n_t3 0 {t3}
Vend n_end 0 {t_end}

.control
set num_threads=1
save v(vbuf) v(vout) v(n_t1) v(n_t2) v(n_t3) v(n_end) v(xa.vinit)
tran 1n 3u

* Run length
* A run that ngspice ended early prints where it stopped and no figure.
let reached = 0
let reached = time[length(time) - 1]
let reached_us = reached * 1e6
let complete = reached gt 2.999u

let t1 = v(n_t1)[0]
let t2 = v(n_t2)[0]
let t3 = v(n_t3)[0]
let t_end = v(n_end)[0]

* Levels just before each edge
meas tran core_0 find v(xa.vinit) at=$&t1
meas tran buf_0  find v(vbuf) at=$&t1
meas tran core_1 find v(xa.vinit) at=$&t2
meas tran buf_1  find v(vbuf) at=$&t2
meas tran core_2 find v(xa.vinit) at=$&t3
meas tran buf_2  find v(vbuf) at=$&t3

* Largest move over each edge and the 0.6 us after it
let core_dev_1 = abs(v(xa.vinit) - core_0) * 1e3
let buf_dev_1  = abs(v(vbuf) - buf_0) * 1e3
let core_dev_2 = abs(v(xa.vinit) - core_1) * 1e3
let buf_dev_2  = abs(v(vbuf) - buf_1) * 1e3
let core_dev_3 = abs(v(xa.vinit) - core_2) * 1e3
let buf_dev_3  = abs(v(vbuf) - buf_2) * 1e3
let err = v(vbuf) - v(xa.vinit)
let own_dev_1 = abs(err - (buf_0 - core_0)) * 1e3
let own_dev_2 = abs(err - (buf_1 - core_1)) * 1e3
let own_dev_3 = abs(err - (buf_2 - core_2)) * 1e3
meas tran core_rise_mv max core_dev_1 from=$&t1 to=$&t2
meas tran buf_rise_mv  max buf_dev_1  from=$&t1 to=$&t2
meas tran core_fall_mv max core_dev_2 from=$&t2 to=$&t3
meas tran buf_fall_mv  max buf_dev_2  from=$&t2 to=$&t3
meas tran core_back_mv max core_dev_3 from=$&t3 to=$&t_end
meas tran buf_back_mv  max buf_dev_3  from=$&t3 to=$&t_end
meas tran own_rise_mv  max own_dev_1  from=$&t1 to=$&t2
meas tran own_fall_mv  max own_dev_2  from=$&t2 to=$&t3
meas tran own_back_mv  max own_dev_3  from=$&t3 to=$&t_end

if complete
  echo "core_rise_step_mv = $&core_rise_mv"
  echo "buf_rise_step_mv = $&buf_rise_mv"
  echo "core_fall_step_mv = $&core_fall_mv"
  echo "buf_fall_step_mv = $&buf_fall_mv"
  echo "core_back_step_mv = $&core_back_mv"
  echo "buf_back_step_mv = $&buf_back_mv"
  echo "buf_own_rise_mv = $&own_rise_mv"
  echo "buf_own_fall_mv = $&own_fall_mv"
  echo "buf_own_back_mv = $&own_back_mv"
else
  echo "stopped_at_us = $&reached_us"
end
.endc

.end
