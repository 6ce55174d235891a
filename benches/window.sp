MOCIR window: ladder edges of one branch at every window code
* ==============================================================================
* window.sp    Window half-widths of one branch, codes 0 to 15
* ==============================================================================

.include $ROOT/cells/mocir_branch.spice

* Supplies through 1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1

* One branch, gate closed, with its hold and LDO load
Xa vdda 0 vout 0 vbuf hi_ref lo_ref hi lo ok nbias nbias wcode0 wcode1 wcode2 wcode3
+ mocir_branch
Xhold vout 0 cout
Xldo  vout 0 cap_cmim w=25.8u l=25.8u

* Code pins
* Each pin is a kit buffer on VDDD, as a register or tie cell would drive it.
Vw0 w0 0 0
Vw1 w1 0 0
Vw2 w2 0 0
Vw3 w3 0 0
Xpin0 wcode0 w0 vddd 0 sg13g2_buf_1
Xpin1 wcode1 w1 vddd 0 sg13g2_buf_1
Xpin2 wcode2 w2 vddd 0 sg13g2_buf_1
Xpin3 wcode3 w3 vddd 0 sg13g2_buf_1

.csparam supply = {vddd}

.control
set num_threads=1

* Every code
* The error is the worst of both edges against 2 mV x (WCODE + 1). Results
* are kept in vectors made before the first op, which destroy leaves alone.
* The drain offsets are those of the nbias copy and the lower string's
* units against the diodes they copy.
let worst = 0
let code7_high = 0
let code7_low = 0
let copy_offset = 0
let sink_offset = 0
let code = 0
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  let level0 = bit0 * supply
  let level1 = bit1 * supply
  let level2 = bit2 * supply
  let level3 = bit3 * supply
  alter vw0 dc = $&level0
  alter vw1 dc = $&level1
  alter vw2 dc = $&level2
  alter vw3 dc = $&level3
  op
  let nominal = 2e-3 * (code + 1)
  let high = v(hi_ref) - v(vbuf)
  let low = v(vbuf) - v(lo_ref)
  let high_error = abs(high / nominal - 1) * 100
  let low_error = abs(low / nominal - 1) * 100
  if high_error > worst
    let worst = high_error
  end
  if low_error > worst
    let worst = low_error
  end
  let high_mv = high * 1e3
  let low_mv = low * 1e3
  echo "window code $&code: upper $&high_mv mV, lower $&low_mv mV"
  if code = 7
    let code7_high = high_mv
    let code7_low = low_mv
    let copy_offset = (v(xa.xladder.pd) - v(nbias)) * 1e3
    let sink_offset = (v(lo_ref) - v(xa.xladder.nd)) * 1e3
  end
  destroy all
  let code = code + 1
end

echo "window_hi_mv = $&code7_high"
echo "window_lo_mv = $&code7_low"
* The worst error is printed only once every code has run, so a loop cut
* short leaves the row without a figure rather than with a small one.
if code = 16
  echo "window_error_pct = $&worst"
end
echo "copy_drain_offset_mv = $&copy_offset"
echo "sink_drain_offset_mv = $&sink_offset"
.endc

.end
