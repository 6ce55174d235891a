* ugbuf
.subckt ugbuf vdda vss inp inn out nbias
XM10 pb nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM11 pb pb vdda vdda sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM12 vcas pb vdda vdda sg13_lv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM13 vcas vcas tail vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM5 tail nbias vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
XM1 cp inp tail vss sg13_lv_nmos w=24u l=12u ng=4 as=5.4p ad=3.6p ps=37.8u pd=25.2u
XM3 m inn tail vss sg13_lv_nmos w=24u l=12u ng=4 as=5.4p ad=3.6p ps=37.8u pd=25.2u
XM2 x vcas cp vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.25p ad=1.5p ps=16.8u pd=11.2u
XM6 m m vdda vdda sg13_lv_pmos w=6u l=6u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XM7 x m vdda vdda sg13_lv_pmos w=6u l=6u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XM8 out x vdda vdda sg13_lv_pmos w=20u l=0.3u ng=2 as=4.5p ad=3p ps=31.2u pd=20.6u
XM9 out nbias vss vss sg13_lv_nmos w=12u l=2u ng=6 as=2.1p ad=1.8p ps=16.1u pd=13.8u
XC1 cp out cap_cmim w=19.5u l=19.5u
Cwx    x    vss 5f
Cwcp   cp   vss 3f
Cwm    m    vss 3f
Cwtail tail vss 3f
Cwout  out  vss 5f
.ends ugbuf
