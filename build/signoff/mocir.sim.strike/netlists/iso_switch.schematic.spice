* iso_switch
.subckt iso_switch vbuf vout en en_b vdda vss
XR1 vbuf mid vss rppd w=0.5u l=98.2u
XMN1 mid en vout vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.0p ad=3.0p ps=24u pd=24u
XMP1 mid en_b vout vdda sg13_lv_pmos w=20u l=0.13u ng=4 as=3.0p ad=3.0p ps=24u pd=24u
Cw1 mid vss 5f
.ends iso_switch
