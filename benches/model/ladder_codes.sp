MOCIR model block: window edges at every code
* ==============================================================================
* ladder_codes.sp    Window half-widths of one branch at codes 0 to 15
* ==============================================================================

.include $ROOT/cells/mocir_branch.spice

* Supplies through 1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1

* One branch, gate closed
Xa vdda 0 vout 0 vbuf hi_ref lo_ref hi lo ok nbias nbias wcode0 wcode1 wcode2 wcode3
+ mocir_branch
Xhold vout 0 cout
Xldo  vout 0 cap_cmim w=25.8u l=25.8u

* Code pins through 1 kohm
Vw0 w0 0 0
Vw1 w1 0 0
Vw2 w2 0 0
Vw3 w3 0 0
Rw0 w0 wcode0 1k
Rw1 w1 wcode1 1k
Rw2 w2 wcode2 1k
Rw3 w3 wcode3 1k

.csparam supply = {vddd}

.control
set num_threads=1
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
  let high = v(hi_ref) - v(vbuf)
  let low = v(vbuf) - v(lo_ref)
  echo "window $&code $&high $&low"
  destroy all
  let code = code + 1
end
.endc

.end
