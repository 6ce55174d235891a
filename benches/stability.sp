MOCIR stability: core and buffer loops of branch A, Tian probes
* ==============================================================================
* stability.sp    Loop gain and phase margin of the core and buffer
* ==============================================================================

.include $ROOT/cells/mocir_branch.spice

* Supplies through 1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1

* Branch A from its leaves, with both loops broken by a probe
* Each probe is a 0 V source from the driving side to the loaded side and a
* current source into the loaded side, so the DC loop stays closed. The
* buffer's inner loop is broken between its output and the far plate of the
* Miller capacitor (port cm).
Xcore   vdda 0 vinit_a amp_a pg_a nbias_a ok_a bgr_core
Vcore   pg_a amp_a dc 0 ac 0
Icore   0 pg_a dc 0 ac 0
Xbuffer vdda 0 vinit_a inn_a vbuf_a nbias_a cm_a ugbuf
Vbuffer inn_a vbuf_a dc 0 ac 0
Ibuffer 0 inn_a dc 0 ac 0
Vmiller cm_a vbuf_a dc 0 ac 0
Imiller 0 cm_a dc 0 ac 0
Xladder vdda 0 vbuf_a hi_ref_a lo_ref_a wcode0 wcode1 wcode2 wcode3 nbias_a tap_ladder
Xhigh   vdda 0 vout hi_ref_a hi_a nbias_a nbias_b win_comp
Xlow    vdda 0 lo_ref_a vout lo_a nbias_a nbias_b win_comp
Xdrive  vdda 0 0 en_a en_b_a tg_drive
Xswitch vbuf_a vout en_a en_b_a vdda 0 iso_switch

* Branch B, shared pair and hold capacitor, both gates closed
Xb vdda 0 vout 0 vbuf_b hi_ref_b lo_ref_b hi_b lo_b ok_b nbias_b
+ nbias_a wcode0 wcode1 wcode2 wcode3 mocir_branch
Xdiff_high vdda 0 vbuf_b hi_ref_a hi_d nbias_a nbias_b win_comp
Xdiff_low  vdda 0 lo_ref_a vbuf_b lo_d nbias_a nbias_b win_comp
Xhold vout 0 cout
Xldo  vout 0 cap_cmim w=25.8u l=25.8u

* Window code 7 (16 mV)
Rw0 vdda wcode0 1k
Rw1 vdda wcode1 1k
Rw2 vdda wcode2 1k
Rw3 0    wcode3 1k

.control
set num_threads=1
save v(amp_a) v(pg_a) i(vcore) v(vbuf_a) v(inn_a) i(vbuffer)
save v(cm_a) i(vmiller)

* Core loop, voltage then current injection
alter vcore acmag=1
ac dec 40 10 1g
alter vcore acmag=0
alter icore acmag=1
ac dec 40 10 1g
alter icore acmag=0

* Buffer loop, voltage then current injection
alter vbuffer acmag=1
ac dec 40 10 1g
alter vbuffer acmag=0
alter ibuffer acmag=1
ac dec 40 10 1g
alter ibuffer acmag=0

* Buffer inner loop at the Miller capacitor
alter vmiller acmag=1
ac dec 40 10 1g
alter vmiller acmag=0
alter imiller acmag=1
ac dec 40 10 1g

* Loop gain from the two injections
* With Tv = -v(driver) / v(load) and Ti = i / (1 - i), the loop gain
* (Tv Ti - 1) / (Tv + Ti + 2) is written without Ti, because i is exactly 1
* where the loaded side is a bare gate.
let core_tv = -ac1.v(amp_a) / ac1.v(pg_a)
let core_i = ac2.i(vcore)
let core_t = (core_tv * core_i + core_i - 1) / ((core_tv + 2) * (1 - core_i) + core_i)
let buffer_tv = -ac3.v(vbuf_a) / ac3.v(inn_a)
let buffer_i = ac4.i(vbuffer)
let buffer_t = (buffer_tv * buffer_i + buffer_i - 1) / ((buffer_tv + 2) * (1 - buffer_i) + buffer_i)
let inner_tv = -ac5.v(vbuf_a) / ac5.v(cm_a)
let inner_i = ac6.i(vmiller)
let inner_t = (inner_tv * inner_i + inner_i - 1) / ((inner_tv + 2) * (1 - inner_i) + inner_i)

setplot ac6
let core_db = db(core_t)
let core_phase = 180 / PI * cph(core_t)
let buffer_db = db(buffer_t)
let buffer_phase = 180 / PI * cph(buffer_t)

meas ac core_dc find core_db at=10
meas ac core_ugf when core_db=0 fall=1
meas ac core_ph find core_phase at=$&core_ugf
meas ac buffer_dc find buffer_db at=10
meas ac buffer_ugf when buffer_db=0 fall=1
meas ac buffer_ph find buffer_phase at=$&buffer_ugf
let core_pm = 180 + core_ph
let buffer_pm = 180 + buffer_ph
let core_ugf_mhz = core_ugf / 1e6
let buffer_ugf_mhz = buffer_ugf / 1e6

* Margins over the whole sweep
* Every 0 dB crossing is counted. The phase margin is read at the first
* falling one, and the gain margin is the worst over every point where the
* loop gain crosses the negative real axis. A loop that never reaches -180
* deg below 1 GHz is given its attenuation at 1 GHz.
let points = length(frequency)
let loop_index = 0
while loop_index lt 2
  if loop_index eq 0
    let loop_t = buffer_t
  else
    let loop_t = inner_t
  end
  let loop_db = db(loop_t)
  let loop_re = real(loop_t)
  let loop_im = imag(loop_t)
  let crossings = 0
  let pm = 180
  let ugf = 0
  let gm = -loop_db[points - 1]
  let k = 1
  while k lt points
    let d0 = loop_db[k - 1]
    let d1 = loop_db[k]
    if d0 * d1 lt 0
      let crossings = crossings + 1
      if ugf eq 0
        if d0 gt 0
          let w = d0 / (d0 - d1)
          let re0 = loop_re[k - 1] + w * (loop_re[k] - loop_re[k - 1])
          let im0 = loop_im[k - 1] + w * (loop_im[k] - loop_im[k - 1])
          if re0 gt 0
            let pm = 180 - abs(180 / PI * atan(im0 / re0))
          else
            let pm = abs(180 / PI * atan(im0 / re0))
          end
          let ugf = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ^ w
        end
      end
    end
    if loop_im[k - 1] * loop_im[k] le 0
      if loop_re[k] lt 0
        let w = loop_im[k - 1] / (loop_im[k - 1] - loop_im[k])
        let g = -(d0 + w * (d1 - d0))
        if g lt gm
          let gm = g
        end
      end
    end
    let k = k + 1
  end
  if loop_index eq 0
    let buffer_gm = gm
    let buffer_crossings = crossings
  else
    let inner_pm = pm
    let inner_gm = gm
    let inner_crossings = crossings
    let inner_ugf_mhz = ugf / 1e6
  end
  let loop_index = loop_index + 1
end

echo "core_pm_deg = $&core_pm"
echo "core_ugf_mhz = $&core_ugf_mhz"
echo "core_dc_gain_db = $&core_dc"
echo "buffer_pm_deg = $&buffer_pm"
echo "buffer_ugf_mhz = $&buffer_ugf_mhz"
echo "buffer_dc_gain_db = $&buffer_dc"
echo "buffer_gm_db = $&buffer_gm"
echo "buffer_crossings = $&buffer_crossings"
echo "buffer_inner_pm_deg = $&inner_pm"
echo "buffer_inner_gm_db = $&inner_gm"
echo "buffer_inner_crossings = $&inner_crossings"
echo "buffer_inner_ugf_mhz = $&inner_ugf_mhz"
.endc

.end
