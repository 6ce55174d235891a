* win_comp
.subckt win_comp vdda vss inp inn out nbias
XM0 tail nbias vss vss sg13_lv_nmos w=4u l=2u ng=2 as=0.9p ad=0.6p ps=6.9u pd=4.6u
XM1 load_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4 as=4.5p ad=3p ps=16.2u pd=10.8u
XM2 load_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4 as=4.5p ad=3p ps=16.2u pd=10.8u
XM3 load_p load_p vdda vdda sg13_lv_pmos w=3u l=2u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XM4 load_n load_n vdda vdda sg13_lv_pmos w=3u l=2u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XM6 gain load_p vdda vdda sg13_lv_pmos w=3u l=2u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XM5 sink load_n vdda vdda sg13_lv_pmos w=3u l=2u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XM7 sink sink vss vss sg13_lv_nmos w=1.5u l=8u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XM8 gain sink vss vss sg13_lv_nmos w=1.5u l=8u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMHU gain load_p hold_up vdda sg13_lv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMSU hold_up gain_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMHD sink load_n hold_dn vdda sg13_lv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMSD hold_dn out vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI1N gain_b gain vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI1P gain_b gain vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMI2N out gain_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMI2P out gain_b vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
CWP  load_p   vss  2f
CWN  load_n   vss  2f
CWS  sink     vss  2f
CWG  gain     vss  2f
CWB  gain_b   vss  1f
.ends win_comp
