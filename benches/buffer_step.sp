MOCIR buffer_step: small and large steps and a supply edge on branch A's buffer
* ==============================================================================
* buffer_step.sp    Step response, slew and supply edge of the buffer
* ==============================================================================

.include $ROOT/cells/mocir_branch.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Edge times
* A 10 mV step up and down, a 200 mV step up and down, then a 0.1 V supply
* edge each way at 1 V/us. The supply edge goes towards the middle of the
* supply range.
.param t_small = 0.5u
.param t_small_back = 1.5u
.param t_large = 2.5u
.param t_large_back = 3.5u
.param t_supply = 4.5u
.param t_supply_back = 5.5u
.param t_end = 6.5u
.param small = 10m
.param large = 200m
.param edge = 1n
.param dvdd = {vdd > 1.25 ? -0.1 : 0.1}

* Supplies through 1 ohm
Vdda vdda_s 0 pwl(0 {vdd} {t_supply} {vdd} {t_supply + 100n} {vdd + dvdd}
+ {t_supply_back} {vdd + dvdd} {t_supply_back + 100n} {vdd})
Rdda vdda_s vdda 1

* Input steps in series with the core output
Vstep inp_a vinit_a pwl(0 0 {t_small} 0 {t_small + edge} {small}
+ {t_small_back} {small} {t_small_back + edge} 0
+ {t_large} 0 {t_large + edge} {large}
+ {t_large_back} {large} {t_large_back + edge} 0)

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

* Branch A from its leaves, gate closed
Xcore   vdda 0 vinit_a pg_a pg_a nbias_a ok_a bgr_core
Xbuffer vdda 0 inp_a vbuf_a vbuf_a nbias_a vbuf_a ugbuf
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

* Edge times, read back by the control block
Vt1 t_small_n 0 {t_small}
Vt2 t_small_back_n 0 {t_small_back}
Vt3 t_large_n 0 {t_large}
Vt4 t_large_back_n 0 {t_large_back}
Vt5 t_supply_n 0 {t_supply}
Vt6 t_end_n 0 {t_end}

.control
set num_threads=1
save v(vbuf_a) v(inp_a) v(vdda) i(vdda)
save v(t_small_n) v(t_small_back_n) v(t_large_n) v(t_large_back_n) v(t_supply_n) v(t_end_n)

* Operating point
op
let offset_mv = (v(vbuf_a) - v(inp_a)) * 1e3
let i_tail = @n.xbuffer.xm5.nsg13_lv_nmos[ids]
let i_out = @n.xbuffer.xm9.nsg13_lv_nmos[ids]
let i_bias = @n.xbuffer.xm14.nsg13_lv_nmos[ids]
let current_ua = (i_tail + i_out + i_bias) * 1e6
echo "offset_mv = $&offset_mv"
echo "current_ua = $&current_ua"

tran 1n 6.5u
let reached = time[length(time) - 1]
let complete = reached gt 6.499u
if complete eq 0
  let reached_us = reached * 1e6
  echo "stopped at $&reached_us us"
  quit
end

* Settled levels
* Each level is read 10 ns before the next edge. The small steps are judged
* on the tracking error out - inp, because the input gate charge pulls the
* core output, whose 1 us filter then recovers slowly under both nodes.
let ts = v(t_small_n)[0]
let tsb = v(t_small_back_n)[0]
let tl = v(t_large_n)[0]
let tlb = v(t_large_back_n)[0]
let tsup = v(t_supply_n)[0]
let tend = v(t_end_n)[0]
let small = 10m
let large = 200m
let at_up = tsb - 10n
let at_down = tl - 10n
let at_large = tlb - 10n
let at_supply = tsup - 10n
let error = v(vbuf_a) - v(inp_a)
meas tran down_level find v(vbuf_a) at=$&at_down
meas tran large_level find v(vbuf_a) at=$&at_large
meas tran supply_error find error at=$&at_supply
meas tran up_error find error at=$&at_up
meas tran down_error find error at=$&at_down

* Walk the waveform once
* A count is taken each time the output leaves the 1 % band on the side
* opposite to its last excursion, so a response with one overshoot gives 1
* and a monotonic one gives 0.
let band = 0.01 * small
let up_peak = 0
let down_peak = 0
let up_side = -1
let down_side = 1
let up_count = 0
let down_count = 0
let up_settle = ts
let down_settle = tsb
let rise_20 = 0
let rise_80 = 0
let fall_20 = 0
let fall_80 = 0
let supply_dev = 0
let points = length(time)
let k = 1
while k lt points
  let t = time[k]
  let vo = v(vbuf_a)[k]
  let vp = v(vbuf_a)[k - 1]
  let tp = time[k - 1]
  if t gt ts
    if t lt tsb
      let e = error[k] - up_error
      if e gt up_peak
        let up_peak = e
      end
      if abs(e) gt band
        let up_settle = t
      end
      if e gt band
        if up_side lt 0
          let up_count = up_count + 1
          let up_side = 1
        end
      end
      if e lt -band
        if up_side gt 0
          let up_count = up_count + 1
          let up_side = -1
        end
      end
    end
  end
  if t gt tsb
    if t lt tl
      let e = error[k] - down_error
      if e lt down_peak
        let down_peak = e
      end
      if abs(e) gt band
        let down_settle = t
      end
      if e lt -band
        if down_side gt 0
          let down_count = down_count + 1
          let down_side = -1
        end
      end
      if e gt band
        if down_side lt 0
          let down_count = down_count + 1
          let down_side = 1
        end
      end
    end
  end
  if t gt tl
    if t lt tlb
      let level = down_level + 0.2 * large
      if rise_20 eq 0
        if vo ge level
          let rise_20 = tp + (t - tp) * (level - vp) / (vo - vp)
        end
      end
      let level = down_level + 0.8 * large
      if rise_80 eq 0
        if vo ge level
          let rise_80 = tp + (t - tp) * (level - vp) / (vo - vp)
        end
      end
    end
  end
  if t gt tlb
    if t lt tsup
      let level = large_level - 0.2 * large
      if fall_20 eq 0
        if vo le level
          let fall_20 = tp + (t - tp) * (level - vp) / (vo - vp)
        end
      end
      let level = large_level - 0.8 * large
      if fall_80 eq 0
        if vo le level
          let fall_80 = tp + (t - tp) * (level - vp) / (vo - vp)
        end
      end
    end
  end
  if t gt tsup
    let dev = abs(error[k] - supply_error)
    if dev gt supply_dev
      let supply_dev = dev
    end
  end
  let k = k + 1
end

* Figures
* A slew edge that never reached its level prints no slew figure.
let up_overshoot_pct = 100 * up_peak / small
let down_overshoot_pct = -100 * down_peak / small
let up_settle_ns = (up_settle - ts) * 1e9
let down_settle_ns = (down_settle - tsb) * 1e9
let supply_edge_mv = supply_dev * 1e3
echo "up_overshoot_pct = $&up_overshoot_pct"
echo "up_excursions = $&up_count"
echo "up_settle_ns = $&up_settle_ns"
echo "down_overshoot_pct = $&down_overshoot_pct"
echo "down_excursions = $&down_count"
echo "down_settle_ns = $&down_settle_ns"
if rise_80 gt 0
  let slew_rise_v_per_us = 0.6 * large / (rise_80 - rise_20) / 1e6
  echo "slew_rise_v_per_us = $&slew_rise_v_per_us"
end
if fall_80 gt 0
  let slew_fall_v_per_us = 0.6 * large / (fall_80 - fall_20) / 1e6
  echo "slew_fall_v_per_us = $&slew_fall_v_per_us"
end
echo "supply_edge_mv = $&supply_edge_mv"
.endc

.end
