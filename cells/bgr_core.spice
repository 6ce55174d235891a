* ==============================================================================
* bgr_core.spice    Current-mode bandgap core with error amplifier
* ==============================================================================

.subckt bgr_core vdda vss vinit amp_out pg nbias

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

* PMOS mirror legs
* Sized for sigma(dI/I) and for VDSsat under 150 mV at ss_cold.
XMP1 leg1  pg vdda vdda sg13_lv_pmos w=16u l=8u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XMP2 leg2  pg vdda vdda sg13_lv_pmos w=16u l=8u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XMP3 vinit pg vdda vdda sg13_lv_pmos w=16u l=8u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u

* npn array, Q1 on leg1 and Q2 under R0
XQ leg1 q2 vss bgr_qarray

* Core resistors, rppd units of w=0.5u l=33u
XR0 leg2  q2   vss rppd w=0.5u l=66u
XR1 leg1  vss  vss rppd w=0.5u l=561u
XR2 leg2  vss  vss rppd w=0.5u l=561u
XR3 vinit vss  vss rppd w=0.5u l=330u

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* Input pair and tail
* Pair area is set by the offset budget.
XMN1 load  leg1 tail vss sg13_lv_nmos w=32u l=15u ng=1 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XMN2 a1    leg2 tail vss sg13_lv_nmos w=32u l=15u ng=1 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XMT  tail  nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Mirror load
XML1 load  load vdda vdda sg13_lv_pmos w=4u l=12u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XML2 a1    load vdda vdda sg13_lv_pmos w=4u l=12u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* Second stage
* W/L is six times the load's at six times the current, so a1 sits at the load's VSG.
XMS  amp_out a1 vdda vdda sg13_lv_pmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* Cascoded output sink
XMK  amp_out casc sink vss sg13_lv_nmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMI  sink nbias vss vss sg13_lv_nmos w=6u l=2u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* Miller compensation
XCC  a1 zero cap_cmim w=52u l=52u
XRZ  zero amp_out vss rppd w=0.5u l=33u

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Mirror gate low-pass, about 200 ns
XRF  pg pg_filt vss rppd w=0.5u l=396u
XCF  pg_filt vdda cap_cmim w=26u l=26u

* nbias diode
XMB1 nbias pg_filt vdda vdda sg13_lv_pmos w=9u l=8u ng=1 as=2.7p ad=2.7p ps=18.6u pd=18.6u
XMB2 nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Cascode bias
* The long diode runs at 1/32 of nbias current density, which leaves the sink about 120 mV.
XMB3 casc pg_filt vdda vdda sg13_lv_pmos w=4.5u l=8u ng=1 as=1.35p ad=1.35p ps=9.6u pd=9.6u
XMB4 casc casc vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* A weak pull-up holds startup high while vinit is low, so XMU3 pulls the mirror
* gate down. Once vinit passes the NMOS threshold only the pull-up current flows.
XMU1 startup vss vdda vdda sg13_lv_pmos w=0.3u l=20u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMU2 startup vinit vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMU3 pg startup vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* Estimated wire loads
CW1 vinit vss 5f
CW2 a1    vss 5f
CW3 pg    vss 5f
CW4 leg1  vss 5f
CW5 leg2  vss 5f

.ends bgr_core
