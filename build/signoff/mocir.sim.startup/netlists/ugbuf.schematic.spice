* ugbuf
.subckt ugbuf vdda vss inp inn out nbias
XM14 rep nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM15 pb inp rep vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM11 pb pb vdda vdda sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM12 vcas pb vdda vdda sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM13 vcas vcas rep vss sg13_lv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XCV vcas inp cap_cmim w=26u l=26u
XM5 tail nbias vss vss sg13_lv_nmos w=6u l=2u ng=3 as=1.2p ad=1.2p ps=9.2u pd=9.2u
XM1 cp inp tail vss sg13_lv_nmos w=32u l=6u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u
XM3 cn inn tail vss sg13_lv_nmos w=32u l=6u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u
XM2 x vcas cp vss sg13_lv_nmos w=40u l=0.5u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XM4 m vcas cn vss sg13_lv_nmos w=40u l=0.5u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XM6 m m vdda vdda sg13_lv_pmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XM7 x m vdda vdda sg13_lv_pmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XM8 out x vdda vdda sg13_lv_pmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM9 out nbias vss vss sg13_lv_nmos w=10u l=2u ng=5 as=1.8p ad=1.8p ps=13.8u pd=13.8u
XC1 cp out cap_cmim w=29u l=29u
Cwx    x    vss 5f
Cwcp   cp   vss 3f
Cwcn   cn   vss 3f
Cwm    m    vss 3f
Cwtail tail vss 3f
Cwvcas vcas vss 2f
Cwout  out  vss 5f
.ends ugbuf
