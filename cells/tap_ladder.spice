* ==============================================================================
* tap_ladder.spice    Window ladder with binary-steered copy current
* ==============================================================================

.subckt tap_ladder vdda vss vbuf hi lo wcode0 wcode1 wcode2 wcode3 nbias

* ------------------------------------------------------------------------------
* Unit currents
* ------------------------------------------------------------------------------

* One nbias unit (2 uA, VREF over R3) feeds a diode of eight PMOS fingers, so
* every PMOS unit below carries 0.25 uA. Eight of them feed a diode of eight
* NMOS units for the lower string. The window is a unit current times eight
* rppd units, a ratio of rppd values times VREF.
XMN1  pd  nbias vss  vss  sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ one nbias unit, 2 uA
XMPD  pd  pd    vdda vdda sg13_lv_pmos w=16u l=8u ng=8 as=2.4p ad=2.4p ps=17u pd=17u  $ diode of eight units, 0.25 uA a unit
XMPN  nd  pd    vdda vdda sg13_lv_pmos w=16u l=8u ng=8 as=2.4p ad=2.4p ps=17u pd=17u  $ eight units, 2 uA into the NMOS diode
XMND  nd  nd    vss  vss  sg13_lv_nmos w=16u l=8u ng=8 as=2.4p ad=2.4p ps=17u pd=17u  $ NMOS diode, 0.25 uA a unit

* ------------------------------------------------------------------------------
* Code complements
* ------------------------------------------------------------------------------

XMP10 wcode0_b wcode0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ static, minimum size
XMN10 wcode0_b wcode0 vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ static, minimum size
XMP11 wcode1_b wcode1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ static, minimum size
XMN11 wcode1_b wcode1 vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ static, minimum size
XMP12 wcode2_b wcode2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ static, minimum size
XMN12 wcode2_b wcode2 vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ static, minimum size
XMP13 wcode3_b wcode3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ static, minimum size
XMN13 wcode3_b wcode3 vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ static, minimum size

* ------------------------------------------------------------------------------
* Strings
* ------------------------------------------------------------------------------

* Each string is eight 1 kohm units from vbuf to its far end. The copy
* current enters at the far end, which the comparators read, so the window
* is (WCODE + 1) x 0.25 uA x 8 kohm and no switch resistance reaches it.
XRU1 vbuf u1 vss rppd w=1u l=3.62u  $ 1 kohm unit
XRU2 u1   u2 vss rppd w=1u l=3.62u  $ 1 kohm unit
XRU3 u2   u3 vss rppd w=1u l=3.62u  $ 1 kohm unit
XRU4 u3   u4 vss rppd w=1u l=3.62u  $ 1 kohm unit
XRU5 u4   u5 vss rppd w=1u l=3.62u  $ 1 kohm unit
XRU6 u5   u6 vss rppd w=1u l=3.62u  $ 1 kohm unit
XRU7 u6   u7 vss rppd w=1u l=3.62u  $ 1 kohm unit
XRU8 u7   hi vss rppd w=1u l=3.62u  $ 1 kohm unit, far end

XRD1 vbuf d1 vss rppd w=1u l=3.62u  $ 1 kohm unit
XRD2 d1   d2 vss rppd w=1u l=3.62u  $ 1 kohm unit
XRD3 d2   d3 vss rppd w=1u l=3.62u  $ 1 kohm unit
XRD4 d3   d4 vss rppd w=1u l=3.62u  $ 1 kohm unit
XRD5 d4   d5 vss rppd w=1u l=3.62u  $ 1 kohm unit
XRD6 d5   d6 vss rppd w=1u l=3.62u  $ 1 kohm unit
XRD7 d6   d7 vss rppd w=1u l=3.62u  $ 1 kohm unit
XRD8 d7   lo vss rppd w=1u l=3.62u  $ 1 kohm unit, far end

* ------------------------------------------------------------------------------
* Upper string current
* ------------------------------------------------------------------------------

* Every source stays on and each code bit steers its units either into the
* string or to vss. One switch of each pair always conducts, so no node is
* left between off switches, and the ladder's supply current does not
* depend on the code.
XMPS0 hi  pd vdda vdda sg13_lv_pmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u          $ always on, the +1 of the code
XMPB0 ub0 pd vdda vdda sg13_lv_pmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u          $ bit 0, one unit
XMPB1 ub1 pd vdda vdda sg13_lv_pmos w=4u l=8u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u     $ bit 1, two units
XMPB2 ub2 pd vdda vdda sg13_lv_pmos w=8u l=8u ng=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u     $ bit 2, four units
XMPB3 ub3 pd vdda vdda sg13_lv_pmos w=16u l=8u ng=8 as=2.4p ad=2.4p ps=17u pd=17u       $ bit 3, eight units

XPS0  hi  wcode0_b ub0 vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 1
XPD0  vss wcode0   ub0 vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 0
XPS1  hi  wcode1_b ub1 vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 1
XPD1  vss wcode1   ub1 vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 0
XPS2  hi  wcode2_b ub2 vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 1
XPD2  vss wcode2   ub2 vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 0
XPS3  hi  wcode3_b ub3 vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 1
XPD3  vss wcode3   ub3 vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 0

* ------------------------------------------------------------------------------
* Lower string current
* ------------------------------------------------------------------------------

XMNS0 lo  nd vss vss sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u            $ always on, the +1 of the code
XMNB0 db0 nd vss vss sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u            $ bit 0, one unit
XMNB1 db1 nd vss vss sg13_lv_nmos w=4u l=8u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u       $ bit 1, two units
XMNB2 db2 nd vss vss sg13_lv_nmos w=8u l=8u ng=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u       $ bit 2, four units
XMNB3 db3 nd vss vss sg13_lv_nmos w=16u l=8u ng=8 as=2.4p ad=2.4p ps=17u pd=17u         $ bit 3, eight units

XNS0  lo   wcode0   db0 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 1
XND0  vdda wcode0_b db0 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 0
XNS1  lo   wcode1   db1 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 1
XND1  vdda wcode1_b db1 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 0
XNS2  lo   wcode2   db2 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 1
XND2  vdda wcode2_b db2 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 0
XNS3  lo   wcode3   db3 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 1
XND3  vdda wcode3_b db3 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ on for a 0

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cw1 hi vss 5f  $ estimated wire load, far end to three comparators
Cw2 lo vss 5f  $ estimated wire load, far end to three comparators
Cw3 pd vss 5f  $ estimated wire load
Cw4 nd vss 5f  $ estimated wire load

.ends tap_ladder
