* ==============================================================================
* win_comp.spice    Continuous-time window comparator with hysteresis
* ==============================================================================

.subckt win_comp vdda vss inp inn out nbias nbias_alt

* tail source
* One unit from each branch's nbias, so the comparator keeps working at half
* speed while either core is stopped.
XM0   tail     nbias     vss      vss  sg13_lv_nmos w=2u    l=2u    ng=1 as=0.6p   ad=0.6p   ps=4.6u  pd=4.6u   $ one nbias unit, half the 4 uA tail
XM0B  tail     nbias_alt vss      vss  sg13_lv_nmos w=2u    l=2u    ng=1 as=0.6p   ad=0.6p   ps=4.6u  pd=4.6u   $ the other branch's unit

* input pair
XM1   load_p   inp      tail     vss  sg13_lv_nmos w=20u   l=2u    ng=4 as=4.5p   ad=3p     ps=31.8u pd=21.2u  $ 40 um2 for offset, weak inversion keeps tail VDS
XM2   load_n   inn      tail     vss  sg13_lv_nmos w=20u   l=2u    ng=4 as=4.5p   ad=3p     ps=31.8u pd=21.2u  $ matches XM1

* preamp diode loads
XM3   load_p   load_p   vdda     vdda sg13_lv_pmos w=2u    l=2u    ng=4 as=0.45p  ad=0.3p   ps=4.8u  pd=3.2u   $ four 0.5u fingers, gm/I near 9 limits offset share
XM4   load_n   load_n   vdda     vdda sg13_lv_pmos w=2u    l=2u    ng=4 as=0.45p  ad=0.3p   ps=4.8u  pd=3.2u   $ matches XM3

* gain stage
XM6   gain     load_p   vdda     vdda sg13_lv_pmos w=2.5u  l=2u    ng=5 as=0.45p  ad=0.45p  ps=4.8u  pd=4.8u   $ five fingers, 1.25 x XM3 for slew
XM5   sink     load_n   vdda     vdda sg13_lv_pmos w=2.5u  l=2u    ng=5 as=0.45p  ad=0.45p  ps=4.8u  pd=4.8u   $ matches XM6
XM7   sink     sink     vss      vss  sg13_lv_nmos w=0.5u  l=5u    ng=1 as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u   $ strong inversion, small area keeps the mirror pole fast
XM8   gain     sink     vss      vss  sg13_lv_nmos w=0.5u  l=5u    ng=1 as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u   $ matches XM7

* hysteresis legs
* Each leg adds about 2 % to one side of the current comparison at the gain
* node while the output holds its state, so the trip point moves by about
* 0.8 mV each way. The switches sit on the drain side because on the source
* side their gate swing kicked the leg current and made the output glitch.
XMHU  hold_up  load_p   vdda     vdda sg13_lv_pmos w=0.15u l=6u    ng=1 as=0.045p ad=0.045p ps=0.9u  pd=0.9u   $ sets the hysteresis width
XMSU  gain     gain_b   hold_up  vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u   $ on while out is high
XMHD  hold_dn  load_n   vdda     vdda sg13_lv_pmos w=0.15u l=6u    ng=1 as=0.045p ad=0.045p ps=0.9u  pd=0.9u   $ matches XMHU
XMSD  sink     out      hold_dn  vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u   $ on while out is low

* output inverters
* The gain node rests only a few hundred mV from the first inverter's trip
* while the inputs are inside the hysteresis band, so that inverter is
* stacked on both sides to hold its shoot-through current down.
XMI1N gain_b   gain     stack_n  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u   $ small load on the gain node
XMI1M stack_n  gain     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u   $ stack device
XMI1P gain_b   gain     stack_p  vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u   $ twice XMI1N for a mid-rail trip
XMI1Q stack_p  gain     vdda     vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u   $ stack device
XMI2N out      gain_b   vss      vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u   $ edges under 1 ns into 7 fF
XMI2P out      gain_b   vdda     vdda sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.36p  ad=0.36p  ps=3u    pd=3u     $ twice XMI2N

* estimated wire loads
CWLP  load_p   vss  2f   $ estimated wire load
CWLN  load_n   vss  2f   $ estimated wire load
CWS   sink     vss  2f   $ estimated wire load
CWG   gain     vss  2f   $ estimated wire load
CWGB  gain_b   vss  1f   $ estimated wire load

.ends win_comp
