MOCIR model block: one branch through a raised and a lowered strike
* ==============================================================================
* branch_strike.sp    Struck branch response for the model
* ==============================================================================

.include $ROOT/cells/mocir_branch.spice

.param strike_pk = {@CHARGE@ / 200p}
.param t_up      = 0.3u
.param t_down    = 5.3u
.param t_end     = 10.3u

* Supplies through 1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1

* One branch, gate closed
* The comparators take their second tail from the branch's own nbias, as
* no other branch is present.
Xa vdda 0 vout 0 vbuf hi_ref lo_ref hi lo ok nbias nbias wcode0 wcode1 wcode2 wcode3
+ mocir_branch
Xhold vout 0 cout
Xldo  vout 0 cap_cmim w=25.8u l=25.8u

* Window code 7 (16 mV)
Rw0 vddd wcode0 1k
Rw1 vddd wcode1 1k
Rw2 vddd wcode2 1k
Rw3 0    wcode3 1k

* Strikes
Iup   0 @NODE@ exp(0 {strike_pk} {t_up} 20p {t_up + 20p} 200p)
Idown @NODE@ 0 exp(0 {strike_pk} {t_down} 20p {t_down + 20p} 200p)

* Time marks
* ngspice sets no breakpoint for an exp source, so this unconnected PWL
* forces time points at each strike.
Vmark mark 0 pwl(0 0 {t_up} 0 {t_up + 20p} 1 {t_up + 200p} 0 {t_down} 0 {t_down + 20p} 1 {t_down + 200p} 0)
Rmark mark 0 1k

.control
set num_threads=1
option trtol=7
save v(vbuf) v(vout) v(xa.vinit) v(hi_ref) v(lo_ref)
tran 1n 10.3u
let reached = time[length(time) - 1]
let complete = reached gt 10.299u
if complete
  wrdata branch_strike.dat v(vbuf) v(vout) v(xa.vinit) v(hi_ref) v(lo_ref)
  echo "complete = 1"
else
  echo "complete = 0"
end
.endc

.end
