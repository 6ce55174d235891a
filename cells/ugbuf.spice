* ==============================================================================
* ugbuf.spice    Two-stage unity-gain buffer
* ==============================================================================

.subckt ugbuf vdda vss inp inn out nbias cm

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------

* XM15 copies the pair source from inp, and vcas sits one diode above it,
* so the pair keeps the same small VDS as its VGS moves with process and
* temperature. Headroom at 1.08 V and 125 C allows no more than that.
XM14 rep   nbias vss  vss  sg13_lv_nmos w=2u  l=2u   ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ one 2 uA unit, shared by XM15 and XM13
XM15 pb    inp   rep  vss  sg13_lv_nmos w=4u  l=2u   ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ pair current density at 1 uA
XM11 pb    pb    vdda vdda sg13_lv_pmos w=2u  l=2u   ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ diode carrying the XM15 current
XM12 vcas  pb    vdda vdda sg13_lv_pmos w=2u  l=2u   ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ equal to XM11, so XM13 gets 1 uA
XM13 vcas  vcas  rep  vss  sg13_lv_nmos w=2u  l=4u   ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ sets pair VDS near 0.1 V at tt

* XCV ties vcas to inp above a few MHz. The cascode gates then stay quiet
* inside the loop bandwidth, yet follow an input step at once, so the pair
* never loses its small VDS on the edge.
XCV  vcas  inp   cap_cmim w=26u l=26u                                                      $ about 1 pF

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* tail source
XM5  tail  nbias vss  vss  sg13_lv_nmos w=6u  l=2u   ng=3 as=1.2p  ad=1.2p  ps=9.2u  pd=9.2u   $ three 2 uA units, sets the rising slew

* input pair
XM1  cp    inp   tail vss  sg13_lv_nmos w=32u l=6u   ng=4 as=7.2p  ad=4.8p  ps=49.8u pd=33.2u  $ area for offset, L for slew over GBW
XM3  cn    inn   tail vss  sg13_lv_nmos w=32u l=6u   ng=4 as=7.2p  ad=4.8p  ps=49.8u pd=33.2u  $ matches XM1

* Both pair drains are cascoded. The pair's output conductance is high at
* this length, and unequal drain voltages would give millivolts of offset.
XM2  x     vcas  cp   vss  sg13_lv_nmos w=40u l=0.5u ng=4 as=9p    ad=6p    ps=61.8u pd=41.2u  $ wide for gm, damps the output loop
XM4  m     vcas  cn   vss  sg13_lv_nmos w=40u l=0.5u ng=4 as=9p    ad=6p    ps=61.8u pd=41.2u  $ matches XM2

* mirror load
XM6  m     m     vdda vdda sg13_lv_pmos w=6u  l=3u   ng=1 as=1.8p  ad=1.8p  ps=12.6u pd=12.6u  $ area for offset against mirror pole
XM7  x     m     vdda vdda sg13_lv_pmos w=6u  l=3u   ng=1 as=1.8p  ad=1.8p  ps=12.6u pd=12.6u  $ matches XM6

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

XM8  out   x     vdda vdda sg13_lv_pmos w=4u  l=0.3u ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ VSG near XM6, so x sits near m
XM9  out   nbias vss  vss  sg13_lv_nmos w=10u l=2u   ng=5 as=1.8p  ad=1.8p  ps=13.8u pd=13.8u  $ five 2 uA units, sets the falling slew

* The Miller capacitor is returned to cp, a ground-referenced node, so the
* gate of XM8 is free to follow vdda during a supply edge. Its output plate
* is brought out as cm, which the branch joins to out, so the stability
* bench can break the inner loop there. The loop through
* XC1, XM2 and XM8 peaks near 80 MHz when XM8 is strong against XM2, so XM8
* is kept narrow and XM2 wide.
XC1  cp    cm    cap_cmim w=29u l=29u                                                      $ about 1.3 pF for 9 to 10 MHz

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cwx    x    vss 5f
Cwcp   cp   vss 3f
Cwcn   cn   vss 3f
Cwm    m    vss 3f
Cwtail tail vss 3f
Cwvcas vcas vss 2f
Cwout  out  vss 5f

.ends ugbuf
