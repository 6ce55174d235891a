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
XR0 leg2  q2   vss rppd w=0.5u l=67u
XR1 leg1  vss  vss rppd w=0.5u l=561u
XR2 leg2  vss  vss rppd w=0.5u l=561u
XR3 vinit vss  vss rppd w=0.5u l=321u

* Output filter
* XMP3 sits outside the loop, so its output conductance passes a fast VDDA edge
* to vinit. About 6 pF with R3 gives 1 us and holds a 1 V/us edge under 3 mV.
XCV  vinit vss cap_cmim w=64u l=64u

* leg1 balance
* Q2 and R0 hang about 1.2 pF more on leg2 than Q1 puts on leg1. Without this cap
* leg2 lags leg1 after a large step and the loop settles into a limit cycle.
XCB  leg1 vss cap_cmim w=28u l=28u

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* Input pair and tail
* Pair area is set by the offset budget.
XMN1 load  leg1 tail vss sg13_lv_nmos w=32u l=15u ng=1 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XMN2 a1    leg2 tail vss sg13_lv_nmos w=32u l=15u ng=1 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XMT  tail  nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Mirror load
XML1 load  load vdda vdda sg13_lv_pmos w=16u l=6u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XML2 a1    load vdda vdda sg13_lv_pmos w=16u l=6u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u

* Second stage
* XMS is four loads at four times the load current, so a change of nbias or vdda
* moves its current and the sink's alike. A ratio error here shows up as offset
* that follows vdda, and a weaker XMS lets the sink latch pg low at ss_cold.
XMS  amp_out a1 vdda vdda sg13_lv_pmos w=16u l=1.5u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u

* Cascoded output sink
XMK  amp_out casc sink vss sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMI  sink nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* Miller compensation
XCC  a1 zero cap_cmim w=48u l=48u
XRZ  zero amp_out vss rppd w=0.5u l=99u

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

* XMU1 and XMU2 form a low-threshold inverter on vinit. While vinit is low XMU3
* pulls the mirror gate down. The long pull-up keeps the running current small.
XMU1 startup vinit vdda vdda sg13_lv_pmos w=0.3u l=20u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMU2 startup vinit vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMU3 pg startup vss vss sg13_lv_nmos w=0.3u l=3u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* Grounding leg2 as well turns the amplifier towards more current. A stopped core
* keeps leg2 above leg1 for microseconds at ss_cold, because Q2 holds its charge,
* and without this the amplifier fights the pull-down.
XMU4 leg2 startup vss vss sg13_lv_nmos w=0.3u l=3u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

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
