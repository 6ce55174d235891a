* Small schematic written for the pex_bench tests.
.subckt bgr_core vdda vss vinit amp_out pg nbias ok
XMP1 leg1 pg vdda vdda sg13_lv_pmos w=16u l=8u
.nodeset v(vinit)=0.6 v(leg1)=0.59 v(q2)=0.53
.ends bgr_core
