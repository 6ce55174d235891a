* tap_ladder
.subckt tap_ladder vdda vss vbuf hi lo wcode0 wcode1 wcode2 wcode3 nbias
XMN1 pd nbias vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMP1 pd pd vdda vdda sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMP2 ps pd vdda vdda sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMN2 ns nbias vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMP10 wcode0_b wcode0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN10 wcode0_b wcode0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMP11 wcode1_b wcode1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN11 wcode1_b wcode1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMP12 wcode2_b wcode2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN12 wcode2_b wcode2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMP13 wcode3_b wcode3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN13 wcode3_b wcode3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XRU1 vbuf u1 vss rppd w=1u l=3.62u
XRU2 u1 u2 vss rppd w=1u l=3.62u
XRU3 u2 u3 vss rppd w=1u l=3.62u
XRU4 u3 u4 vss rppd w=1u l=3.62u
XRU5 u4 u5 vss rppd w=1u l=3.62u
XRU6 u5 u6 vss rppd w=1u l=3.62u
XRU7 u6 u7 vss rppd w=1u l=3.62u
XRU8 u7 u8 vss rppd w=1u l=3.62u
XRU9 u8 u9 vss rppd w=1u l=3.62u
XRU10 u9 u10 vss rppd w=1u l=3.62u
XRU11 u10 u11 vss rppd w=1u l=3.62u
XRU12 u11 u12 vss rppd w=1u l=3.62u
XRU13 u12 u13 vss rppd w=1u l=3.62u
XRU14 u13 u14 vss rppd w=1u l=3.62u
XRU15 u14 u15 vss rppd w=1u l=3.62u
XRU16 u15 hi vss rppd w=1u l=3.62u
XRD1 vbuf d1 vss rppd w=1u l=3.62u
XRD2 d1 d2 vss rppd w=1u l=3.62u
XRD3 d2 d3 vss rppd w=1u l=3.62u
XRD4 d3 d4 vss rppd w=1u l=3.62u
XRD5 d4 d5 vss rppd w=1u l=3.62u
XRD6 d5 d6 vss rppd w=1u l=3.62u
XRD7 d6 d7 vss rppd w=1u l=3.62u
XRD8 d7 d8 vss rppd w=1u l=3.62u
XRD9 d8 d9 vss rppd w=1u l=3.62u
XRD10 d9 d10 vss rppd w=1u l=3.62u
XRD11 d10 d11 vss rppd w=1u l=3.62u
XRD12 d11 d12 vss rppd w=1u l=3.62u
XRD13 d12 d13 vss rppd w=1u l=3.62u
XRD14 d13 d14 vss rppd w=1u l=3.62u
XRD15 d14 d15 vss rppd w=1u l=3.62u
XRD16 d15 lo vss rppd w=1u l=3.62u
XPS3A p3_0 wcode3 ps vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS3B p3_1 wcode3_b ps vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS2A p2_0 wcode2 p3_0 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS2B p2_1 wcode2_b p3_0 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS2C p2_2 wcode2 p3_1 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS2D p2_3 wcode2_b p3_1 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1A p1_0 wcode1 p2_0 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1B p1_1 wcode1_b p2_0 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1C p1_2 wcode1 p2_1 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1D p1_3 wcode1_b p2_1 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1E p1_4 wcode1 p2_2 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1F p1_5 wcode1_b p2_2 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1G p1_6 wcode1 p2_3 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS1H p1_7 wcode1_b p2_3 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0A u1 wcode0 p1_0 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0B u2 wcode0_b p1_0 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0C u3 wcode0 p1_1 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0D u4 wcode0_b p1_1 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0E u5 wcode0 p1_2 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0F u6 wcode0_b p1_2 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0G u7 wcode0 p1_3 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0H u8 wcode0_b p1_3 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0I u9 wcode0 p1_4 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0J u10 wcode0_b p1_4 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0K u11 wcode0 p1_5 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0L u12 wcode0_b p1_5 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0M u13 wcode0 p1_6 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0N u14 wcode0_b p1_6 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0O u15 wcode0 p1_7 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPS0P hi wcode0_b p1_7 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS3A n3_0 wcode3_b ns vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS3B n3_1 wcode3 ns vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS2A n2_0 wcode2_b n3_0 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS2B n2_1 wcode2 n3_0 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS2C n2_2 wcode2_b n3_1 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS2D n2_3 wcode2 n3_1 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1A n1_0 wcode1_b n2_0 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1B n1_1 wcode1 n2_0 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1C n1_2 wcode1_b n2_1 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1D n1_3 wcode1 n2_1 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1E n1_4 wcode1_b n2_2 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1F n1_5 wcode1 n2_2 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1G n1_6 wcode1_b n2_3 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS1H n1_7 wcode1 n2_3 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0A d1 wcode0_b n1_0 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0B d2 wcode0 n1_0 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0C d3 wcode0_b n1_1 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0D d4 wcode0 n1_1 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0E d5 wcode0_b n1_2 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0F d6 wcode0 n1_2 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0G d7 wcode0_b n1_3 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0H d8 wcode0 n1_3 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0I d9 wcode0_b n1_4 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0J d10 wcode0 n1_4 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0K d11 wcode0_b n1_5 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0L d12 wcode0 n1_5 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0M d13 wcode0_b n1_6 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0N d14 wcode0 n1_6 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0O d15 wcode0_b n1_7 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNS0P lo wcode0 n1_7 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Cw1 hi vss 5f
Cw2 lo vss 5f
Cw3 ps vss 5f
Cw4 ns vss 5f
.ends tap_ladder
