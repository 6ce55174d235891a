MOCIR model block: window comparator thresholds and delay
* ==============================================================================
* comparator.sp    Comparator trip points and delay against overdrive
* ==============================================================================

* Three comparators on a 2 uA bias unit each side, every output through the
* sequencer's pin buffer. The first sees a slow triangle of +-5 mV about
* 0.6 V at 4 mV/us, whose trip points give the hysteresis. The others see
* steps between -od and +od with od of 5 and 20 mV, whose delays give the
* delay against overdrive.
.param common = 0.6

* Supplies through 1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1

* Bias
Ibias  vdda nbias 2u
XMbias nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Inputs through 1 kohm
Vref   ref_s 0 {common}
Rref   ref_s ref 1k
Vramp  ramp_s 0 pwl(0 {common - 5m} 2.5u {common + 5m} 5u {common - 5m})
Rramp  ramp_s ramp 1k
Vsmall small_s 0 pwl(0 {common - 5m} 0.5u {common - 5m} 0.5001u {common + 5m} 2u {common + 5m} 2.0001u {common - 5m})
Rsmall small_s small 1k
Vlarge large_s 0 pwl(0 {common - 20m} 0.5u {common - 20m} 0.5001u {common + 20m} 2u {common + 20m} 2.0001u {common - 20m})
Rlarge large_s large 1k

* Comparators and pin buffers
Xramp  vdda 0 ramp  ref out_ramp  nbias nbias win_comp
Xsmall vdda 0 small ref out_small nbias nbias win_comp
Xlarge vdda 0 large ref out_large nbias nbias win_comp
Xpin_ramp  pin_ramp  out_ramp  vddd 0 sg13g2_buf_1
Xpin_small pin_small out_small vddd 0 sg13g2_buf_1
Xpin_large pin_large out_large vddd 0 sg13g2_buf_1
Cpin_ramp  pin_ramp  0 5f
Cpin_small pin_small 0 5f
Cpin_large pin_large 0 5f

.control
set num_threads=1
save v(ramp) v(ref) v(small) v(large) v(pin_ramp) v(pin_small) v(pin_large) v(vddd)
tran 0.2n 5u
let half = v(vddd)[0] / 2
let margin = v(ramp) - v(ref)
meas tran t_up   when v(pin_ramp)=$&half rise=1
meas tran t_down when v(pin_ramp)=$&half fall=1
meas tran trip_up   find margin at=$&t_up
meas tran trip_down find margin at=$&t_down
meas tran t_small_up   when v(pin_small)=$&half rise=1 from=0.5u
meas tran t_small_down when v(pin_small)=$&half fall=1 from=2u
meas tran t_large_up   when v(pin_large)=$&half rise=1 from=0.5u
meas tran t_large_down when v(pin_large)=$&half fall=1 from=2u
let small_rise_ns = (t_small_up - 0.5u) * 1e9
let small_fall_ns = (t_small_down - 2u) * 1e9
let large_rise_ns = (t_large_up - 0.5u) * 1e9
let large_fall_ns = (t_large_down - 2u) * 1e9
echo "trip_up = $&trip_up"
echo "trip_down = $&trip_down"
echo "small_rise_ns = $&small_rise_ns"
echo "small_fall_ns = $&small_fall_ns"
echo "large_rise_ns = $&large_rise_ns"
echo "large_fall_ns = $&large_fall_ns"
.endc

.end
