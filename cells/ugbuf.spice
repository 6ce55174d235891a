* ==============================================================================
* ugbuf.spice    Two-stage unity-gain buffer
* ==============================================================================

.subckt ugbuf vdda vss inp inn out nbias

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* pmos reference
XM10 pb    nbias vss  vss  sg13_lv_nmos w=2u  l=2u   ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ one 2 uA unit of nbias
XM11 pb    pb    vdda vdda sg13_lv_pmos w=2u  l=2u   ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ diode for the cascode bias source

* The cascode gate is referred to the tail, so the pair keeps its drain
* headroom as the input VGS moves over process and temperature. XCV holds it
* still above a few MHz, because the tail carries the input common mode and
* would otherwise steer both cascodes inside the loop bandwidth.
XM12 vcas  pb    vdda vdda sg13_lv_pmos w=1u  l=2u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u   $ half of XM11, 1 uA
XM13 vcas  vcas  tail vss  sg13_lv_nmos w=1u  l=10u  ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u   $ long diode sets pair VDS near 0.2 V
XCV  vcas  vss   cap_cmim w=26u l=26u                                                      $ about 1 pF, corner near 5 MHz

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* tail source
XM5  tail  nbias vss  vss  sg13_lv_nmos w=6u  l=2u   ng=3 as=1.2p  ad=1.2p  ps=9.2u  pd=9.2u   $ three 2 uA units

* input pair
XM1  cp    inp   tail vss  sg13_lv_nmos w=32u l=6u   ng=4 as=7.2p  ad=4.8p  ps=49.8u pd=33.2u  $ area for offset, L for slew over GBW
XM3  cn    inn   tail vss  sg13_lv_nmos w=32u l=6u   ng=4 as=7.2p  ad=4.8p  ps=49.8u pd=33.2u  $ matches XM1

* Both pair drains are cascoded. The pair's output conductance is high at
* this length, and unequal drain voltages would give millivolts of offset.
XM2  x     vcas  cp   vss  sg13_lv_nmos w=40u l=0.5u ng=4 as=9p    ad=6p    ps=61.8u pd=41.2u  $ wide for gm, damps the output loop
XM4  m     vcas  cn   vss  sg13_lv_nmos w=40u l=0.5u ng=4 as=9p    ad=6p    ps=61.8u pd=41.2u  $ matches XM2

* mirror load
XM6  m     m     vdda vdda sg13_lv_pmos w=4u  l=2u   ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ small area keeps the mirror pole well above GBW
XM7  x     m     vdda vdda sg13_lv_pmos w=4u  l=2u   ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ matches XM6

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

XM8  out   x     vdda vdda sg13_lv_pmos w=4u  l=0.3u ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ low gm on purpose, see below
XM9  out   nbias vss  vss  sg13_lv_nmos w=10u l=2u   ng=5 as=1.8p  ad=1.8p  ps=13.8u pd=13.8u  $ five 2 uA units, sets the falling slew

* The Miller capacitor is returned to cp, a ground-referenced node, so the
* gate of XM8 is free to follow vdda during a supply edge. The loop through
* XC1, XM2 and XM8 peaks near 80 MHz when XM8 is strong against XM2, so XM8
* is kept narrow and XM2 wide.
XC1  cp    out   cap_cmim w=24u l=24u                                                      $ about 0.87 pF for 10 MHz at ss_cold

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cwx    x    vss 5f
Cwcp   cp   vss 3f
Cwcn   cn   vss 3f
Cwm    m    vss 3f
Cwtail tail vss 3f
Cwout  out  vss 5f

.ends ugbuf
