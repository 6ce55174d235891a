* ==============================================================================
* win_comp.spice    Continuous-time window comparator with output hysteresis
* ==============================================================================

.subckt win_comp vdda vss inp inn out nbias

* tail source
XM0  tail     nbias    vss      vss  sg13_lv_nmos w=2u   l=2u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ one nbias unit, 2 uA

* input pair
XM1  load_p   inp      tail     vss  sg13_lv_nmos w=20u  l=2u ng=4 as=4.5p  ad=3p    ps=16.2u pd=10.8u  $ 40 um2 for offset, weak inversion keeps tail VDS
XM2  load_n   inn      tail     vss  sg13_lv_nmos w=20u  l=2u ng=4 as=4.5p  ad=3p    ps=16.2u pd=10.8u  $ matches XM1

* preamp diode loads
XM3  load_p   load_p   vdda     vdda sg13_lv_pmos w=4u   l=4u ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ long, low gm/I, small offset share
XM4  load_n   load_n   vdda     vdda sg13_lv_pmos w=4u   l=4u ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ matches XM3

* gain stage pull-up from inp side
XM6A gain     load_p   vdda     vdda sg13_lv_pmos w=4u   l=4u ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ unit copy of XM3
XM6B gain     load_p   vdda     vdda sg13_lv_pmos w=4u   l=4u ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ second copy, gain of 2 for slew

* gain stage pull-down from inn side
XM5A sink     load_n   vdda     vdda sg13_lv_pmos w=4u   l=4u ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ unit copy of XM4
XM5B sink     load_n   vdda     vdda sg13_lv_pmos w=4u   l=4u ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ second copy, gain of 2 for slew
XM7  sink     sink     vss      vss  sg13_lv_nmos w=1.5u l=8u ng=1 as=0.45p ad=0.45p ps=3.6u  pd=3.6u   $ strong inversion, small offset share
XM8  gain     sink     vss      vss  sg13_lv_nmos w=1.5u l=8u ng=1 as=0.45p ad=0.45p ps=3.6u  pd=3.6u   $ matches XM7

* hysteresis legs
* Each leg adds a few percent to one side of the current comparison while the
* output holds its state, so the trip point moves by about 0.7 mV either way.
XMHU gain     load_p   hold_up  vdda sg13_lv_pmos w=0.4u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u  pd=1.4u   $ sets the hysteresis, about 2.5 % of XM6A+B
XMSU hold_up  gain_b   vdda     vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ on while out is high
XMHD sink     load_n   hold_dn  vdda sg13_lv_pmos w=0.4u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u  pd=1.4u   $ matches XMHU
XMSD hold_dn  out      vdda     vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ on while out is low

* output inverters
XMI1N gain_b  gain     vss      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, light load on gain
XMI1P gain_b  gain     vdda     vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ twice XMI1N for a mid-rail trip
XMI2N out     gain_b   vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ edges under 2 ns into 7 fF
XMI2P out     gain_b   vdda     vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u   pd=3u   $ twice XMI2N

* estimated wire loads
CWP  load_p   vss  2f
CWN  load_n   vss  2f
CWS  sink     vss  2f
CWG  gain     vss  2f
CWB  gain_b   vss  1f

.ends win_comp
