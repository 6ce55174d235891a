* win_comp
.subckt win_comp vdda vss inp inn out nbias nbias_alt
XM0 tail nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM0B tail nbias_alt vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM1 load_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4 as=4.5p ad=3p ps=31.8u pd=21.2u
XM2 load_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4 as=4.5p ad=3p ps=31.8u pd=21.2u
XM3 load_p load_p vdda vdda sg13_lv_pmos w=2u l=2u ng=4 as=0.45p ad=0.3p ps=4.8u pd=3.2u
XM4 load_n load_n vdda vdda sg13_lv_pmos w=2u l=2u ng=4 as=0.45p ad=0.3p ps=4.8u pd=3.2u
XM6 gain load_p vdda vdda sg13_lv_pmos w=2.5u l=2u ng=5 as=0.45p ad=0.45p ps=4.8u pd=4.8u
XM5 sink load_n vdda vdda sg13_lv_pmos w=2.5u l=2u ng=5 as=0.45p ad=0.45p ps=4.8u pd=4.8u
XM7 sink sink vss vss sg13_lv_nmos w=0.5u l=5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM8 gain sink vss vss sg13_lv_nmos w=0.5u l=5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMHU hold_up load_p vdda vdda sg13_lv_pmos w=0.15u l=6u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMSU gain gain_b hold_up vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMHD hold_dn load_n vdda vdda sg13_lv_pmos w=0.15u l=6u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMSD sink out hold_dn vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI1N gain_b gain stack_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI1M stack_n gain vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI1P gain_b gain stack_p vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMI1Q stack_p gain vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMI2N out gain_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMI2P out gain_b vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
CWLP  load_p   vss  2f
CWLN  load_n   vss  2f
CWS   sink     vss  2f
CWG   gain     vss  2f
CWGB  gain_b   vss  1f
.ends win_comp
