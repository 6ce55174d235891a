* tg_drive
.subckt tg_drive vdda vss iso en en_b
XMP1 en iso vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
XMN1 en iso vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMP2 en_b en vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
XMN2 en_b en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Cw1 en   vss 10f
Cw2 en_b vss 10f
.ends tg_drive
