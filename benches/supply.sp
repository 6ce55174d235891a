MOCIR supply: idle supply current of both supplies
* ==============================================================================
* supply.sp    Idle current of VDDA and VDDD
* ==============================================================================

.include $ROOT/benches/rig_transistor.spice

* Supplies through 1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1

* Reset at 0.2 us, from 50 ohm
Vrst rst_s 0 pwl(0 0 0.2u 0 0.2005u {vddd})
Rrst rst_s rst_n 50

.control
set num_threads=1
save i(vdda) i(vddd) i(vclk)
tran 1n 3u

* Run length
* A run that ngspice ended early prints where it stopped and no figure.
let reached = 0
let reached = time[length(time) - 1]
let reached_us = reached * 1e6
let complete = reached gt 2.999u

* 32 whole CLK cycles after reset
meas tran idda avg i(vdda) from=1u to=3u
meas tran iddd avg i(vddd) from=1u to=3u
meas tran iclk avg i(vclk) from=1u to=3u
let analog = -idda * 1e6
let digital = -iddd * 1e6
let total = analog + digital

if complete
  echo "idd_ua = $&total"
  echo "idda_ua = $&analog"
  echo "iddd_ua = $&digital"
else
  echo "stopped_at_us = $&reached_us"
end
.endc

.end
