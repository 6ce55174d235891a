* Small extracted core written for the pex_bench tests: two npn13g2,
* a pmos and a resistor, with the named nets of the schematic below.
.subckt bgr_core vdda vss vinit amp_out pg nbias ok
X0 leg1 pg vdda vdda sg13_lv_pmos w=8u l=8u pre_layout=0
X1 leg1 leg1 vss vss npn13g2 nx=1
X2 q2 q2 vss vss npn13g2 nx=1
X3 vinit vss vss rppd l=33u w=0.5u b=0
C0 vinit vss 1.5f
.ends bgr_core
