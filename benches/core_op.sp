MOCIR core output: bgr_core alone, settled after start-up
* ==============================================================================
* core_op.sp    Settled output of one bandgap core
* ==============================================================================

* The drawn core's 180 shorted dummy npn13G2 stall the DC operating point
* (their self-heating node goes NaN at zero current), so the core is started
* from zero in a transient and read once it has settled.

.include $ROOT/cells/bgr_core.spice

Vdda  vdda 0 {vdd}
Xcore vdda 0 vinit pg pg nbias ok bgr_core

.control
set num_threads=1
tran 10n 40u uic
meas tran vinit_35u find v(vinit) at=35u
meas tran vinit_40u find v(vinit) at=39.9u
let drift = abs(vinit_40u - vinit_35u)
echo "vinit = $&vinit_40u"
echo "vinit_drift = $&drift"
.endc

.end
