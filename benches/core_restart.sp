MOCIR core_restart: one core and its buffer restarted after a hold
* ==============================================================================
* core_restart.sp    Restart time of a stopped core
* ==============================================================================

* One bandgap core with its buffer, no sequencer. From 0.1 us a 1 kohm path
* from VDDA holds the mirror gate at the rail, as the skew bench's hold does,
* which stops the core and its bias. The hold is cut in 10 ns at 3 us. The
* deck prints the time from that cut to the running flag's return and to
* vinit's return within 1 % of its level at the end of the run.

.include $ROOT/cells/bgr_core.spice
.include $ROOT/cells/ugbuf.spice

* Supply through 1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1

* Core and buffer
Xcore vdda 0 vinit pg pg nbias ok bgr_core
Xbuf  vdda 0 vinit vbuf vbuf nbias vbuf ugbuf
Cload vbuf 0 1p

* Hold, 0.1 to 3 us
Bhold vdda pg I = (v(vdda) - v(pg)) * 1m * max(0, min(min(1, (time - 1e-7) * 1e7), 1 - (time - 3e-6) * 1e8))

.control
set num_threads=1
save v(vinit) v(ok) v(pg) v(vdda)
tran 1n 14u

* Run length
* A run that ngspice ended early prints where it stopped and no figure.
let reached = 0
let reached = time[length(time) - 1]
let reached_us = reached * 1e6
let complete = reached gt 13.999u
let last = length(time) - 1
let half = v(vdda)[last] / 2

* Restart
* vinit is back once it stays within 1 % of its final level.
let vinit_end = v(vinit)[last]
let error = abs(v(vinit) - vinit_end) - 0.01 * vinit_end
meas tran t_back when error=0 fall=last from=3u to=14u
meas tran t_ok when v(ok)=$&half rise=1 from=3u to=14u
meas tran vinit_held max v(vinit) from=2u to=3u
meas tran vinit_13u find v(vinit) at=13u
let restart = (t_back - 3u) * 1e6
let ok_back = (t_ok - 3u) * 1e6
let drift = abs(vinit_end - vinit_13u) * 1e3
if complete
  echo "restart_us = $&restart"
  echo "ok_back_us = $&ok_back"
  echo "vinit_held_v = $&vinit_held"
  echo "vinit_end_v = $&vinit_end"
  echo "drift_last_us_mv = $&drift"
else
  echo "stopped_at_us = $&reached_us"
end
.endc

.end
