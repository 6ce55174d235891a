MOCIR model block: one branch over temperature
* ==============================================================================
* branch_temp.sp    Buffered core output from -40 to 125 C
* ==============================================================================

.include $ROOT/cells/mocir_branch.spice

* Supply through 1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1

* One branch, gate closed
Xa vdda 0 vout 0 vbuf hi_ref lo_ref hi lo ok nbias nbias wcode0 wcode1 wcode2 wcode3
+ mocir_branch
Xhold vout 0 cout
Xldo  vout 0 cap_cmim w=25.8u l=25.8u

* Window code 7 (16 mV)
Rw0 vdda wcode0 1k
Rw1 vdda wcode1 1k
Rw2 vdda wcode2 1k
Rw3 0    wcode3 1k

.control
set num_threads=1

* One operating point a temperature
* Each point starts from the core's nodesets. A dc sweep over temperature
* carried one branch at ss_cold from the running state at -40 C into a
* second solution 30 mV lower from -35 C on, which a transient never shows.
let celsius = -40
while celsius le 125
  option temp=$&celsius
  op
  echo "curve $&celsius $&v(vbuf) $&v(xa.vinit)"
  destroy all
  let celsius = celsius + 5
end
.endc

.end
