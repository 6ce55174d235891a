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
* current source into the loaded side, so the DC loop stays closed.
Xcore   vdda 0 vinit_a amp_a pg_a nbias_a bgr_core
Vcore   pg_a amp_a dc 0 ac 0
Icore   0 pg_a dc 0 ac 0
Xbuffer vdda 0 vinit_a inn_a vbuf_a nbias_a ugbuf
Vbuffer inn_a vbuf_a dc 0 ac 0
Ibuffer 0 inn_a dc 0 ac 0
Xladder vdda 0 vbuf_a hi_ref_a lo_ref_a wcode0 wcode1 wcode2 wcode3 nbias_a tap_ladder
Xhigh   vdda 0 vout hi_ref_a hi_a nbias_a nbias_b win_comp
Xlow    vdda 0 lo_ref_a vout lo_a nbias_a nbias_b win_comp
Xdrive  vdda 0 0 en_a en_b_a tg_drive
Xswitch vbuf_a vout en_a en_b_a vdda 0 iso_switch

* Branch B, shared pair and hold capacitor, both gates closed
Xb vdda 0 vout 0 vbuf_b hi_ref_b lo_ref_b hi_b lo_b nbias_b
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

* Core loop, voltage then current injection
alter vcore acmag=1
ac dec 20 10 1g
alter vcore acmag=0
alter icore acmag=1
ac dec 20 10 1g
alter icore acmag=0

* Buffer loop, voltage then current injection
alter vbuffer acmag=1
ac dec 20 10 1g
alter vbuffer acmag=0
alter ibuffer acmag=1
ac dec 20 10 1g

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

setplot ac4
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

echo "core_pm_deg = $&core_pm"
echo "core_ugf_mhz = $&core_ugf_mhz"
echo "core_dc_gain_db = $&core_dc"
echo "buffer_pm_deg = $&buffer_pm"
echo "buffer_ugf_mhz = $&buffer_ugf_mhz"
echo "buffer_dc_gain_db = $&buffer_dc"
.endc

.end
