* ==============================================================================
* bgr_core.spice    Current-mode bandgap core with error amplifier
* ==============================================================================

.subckt bgr_core vdda vss vinit amp_out pg nbias ok

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

* PMOS mirror legs
XMP1 leg1  pg vdda vdda sg13_lv_pmos w=16u l=8u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; area for matching, VSD 200 mV above VDSsat at ss_cold
XMP2 leg2  pg vdda vdda sg13_lv_pmos w=16u l=8u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; equal to XMP1
XMP3 vinit pg vdda vdda sg13_lv_pmos w=16u l=8u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; equal to XMP1

* npn array
XQ   leg1 q2 vss bgr_qarray                                                      ; Q1 of 32 units on leg1, Q2 of 256 under R0

* Core resistors
XR0  leg2  q2  vss rppd w=0.5u l=67u                                             ; VT ln 8 over R0 sets 50 nA per Q1 unit
XR1  leg1  vss vss rppd w=0.5u l=561u                                            ; R1/R0 ratio trimmed for the flattest box TC
XR2  leg2  vss vss rppd w=0.5u l=561u                                            ; equal to R1
XR3  vinit vss vss rppd w=0.5u l=321u                                            ; sets vinit to 0.600 V at tt

* Output filter
* XMP3 sits outside the loop, so a fast VDDA edge reaches vinit through its output
* conductance. With R3 this cap gives about 1 us and holds a 1 V/us edge to 3 mV.
XCV  vinit vss cap_cmim w=64u l=64u                                              ; about 6 pF

* leg1 balance
* Q2 and R0 hang about 1.2 pF more on leg2 than Q1 puts on leg1. Without this cap
* leg2 lags leg1 after a large step and the loop falls into a limit cycle at ss_cold.
XCB  leg1 vss cap_cmim w=28u l=28u                                               ; about 1.2 pF

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* Input pair and tail
XMN1 load leg1 tail vss sg13_lv_nmos w=32u l=15u ng=1 as=9.6p ad=9.6p ps=64.6u pd=64.6u ; 480 um2 for 0.25 mV offset sigma
XMN2 a1   leg2 tail vss sg13_lv_nmos w=32u l=15u ng=1 as=9.6p ad=9.6p ps=64.6u pd=64.6u ; equal to XMN1
XMT  tail nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u      ; 2 uA tail, one nbias unit

* Mirror load
XML1 load load vdda vdda sg13_lv_pmos w=16u l=6u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; long for matching, low VSG for pair headroom
XML2 a1   load vdda vdda sg13_lv_pmos w=16u l=6u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; equal to XML1

* Second stage
* XMS is four loads at four times the load current, so a change of nbias or vdda
* moves its current and the sink's alike. A ratio error here becomes an offset
* that follows vdda, and a weaker XMS lets the sink latch pg low at ss_cold.
XMS  amp_out a1 vdda vdda sg13_lv_pmos w=16u l=1.5u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; W/L four times the load

* Cascoded output sink
XMK  amp_out casc sink vss sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; cascode, keeps pg on vdda
XMI  sink nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u     ; two nbias units, 4 uA

* Miller compensation
XCC  a1 zero cap_cmim w=48u l=48u                                                ; about 3.5 pF, loop UGF near 1 MHz
XRZ  zero amp_out vss rppd w=0.5u l=99u                                          ; about 52 kohm, moves the zero into the left half-plane

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Mirror gate low-pass
XRF  pg pg_filt vss rppd w=0.5u l=396u                                           ; about 200 kohm
XCF  pg_filt vdda cap_cmim w=26u l=26u                                           ; about 1 pF, 200 ns with XRF

* nbias diode
XMB1 nbias pg_filt vdda vdda sg13_lv_pmos w=9u l=8u ng=1 as=2.7p ad=2.7p ps=18.6u pd=18.6u ; 9/16 of a leg, 2 uA
XMB2 nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u        ; shared bias diode

* Cascode bias
XMB3 casc pg_filt vdda vdda sg13_lv_pmos w=4.5u l=8u ng=1 as=1.35p ad=1.35p ps=9.6u pd=9.6u ; half of XMB1, 1 uA
XMB4 casc casc vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u      ; 1/32 of nbias density, leaves the sink 150 to 200 mV

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* Core current sense
* run sits high while the core conducts and falls within a few hundred ns once pg
* nears vdda. Sensing pg rather than vinit keeps the start-up fast behind XCV.
XMU5  run   pg   vdda  vdda sg13_lv_pmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u           ; a quarter of a leg
XMU6A run   vdda leak1 vss  sg13_lv_nmos w=0.15u l=20u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; leak stack, about 0.4 uA
XMU6B leak1 vdda leak2 vss  sg13_lv_nmos w=0.15u l=20u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; leak stack
XMU6C leak2 vdda vss   vss  sg13_lv_nmos w=0.15u l=20u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; leak stack

* Start-up request
* startup is a NOR of run and vinit. The vinit input is needed because the core
* can rest with both npn off and R1 and R2 alone balancing the pair, a state that
* run alone lets through at about a third of full current.
XMU1 startup run   vdda  vdda sg13_lv_pmos w=0.3u l=20u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak pull-up, low threshold
XMU7 startup vinit vdda  vdda sg13_lv_pmos w=0.3u l=20u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak pull-up, low threshold
XMU2 startup run   sense vss  sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u      ; strong pull-down
XMU8 sense   vinit vss   vss  sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u      ; strong pull-down

* Start-up pull-downs
* Pulling leg2 down as well turns the amplifier towards more current. A stopped
* core keeps leg2 above leg1 for microseconds at ss_cold, because Q2 holds its
* charge, and the amplifier would otherwise fight the pull-down on pg.
XMU3 pg   startup vss vss sg13_lv_nmos w=0.3u l=3u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; a few uA, limits overshoot
XMU4 leg2 startup vss vss sg13_lv_nmos w=0.3u l=3u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; a few uA

* Second-stage release
* A stopped core takes nbias, and with it the amplifier's tail and sink, away.
* a1 then floats near 0.66 V, so XMS stays on and holds pg at about 1.02 V
* against XMU3: a second stable state with the core off, seen when core B was
* held off through reset. While run is low this pull-up takes a1 to vdda and
* turns XMS off; once the core conducts, run is high and it is off.
XMU9 a1   run     vdda vdda sg13_lv_pmos w=0.3u l=4u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak, only has to beat leakage on a1

* Running flag
* run squared up on VDDA for the sequencer's input buffer.
XMO1P ok_b run  vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u ; twice XMO1N for a mid-rail trip
XMO1N ok_b run  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; minimum, loads run lightly
XMO2P ok   ok_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u ; as XMO1P
XMO2N ok   ok_b vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; drives about 10 fF of buffer gate and wire

* ------------------------------------------------------------------------------
* Operating-point start
* ------------------------------------------------------------------------------
* Nodesets at the running core's levels at tt. They start the simulator's
* Newton iteration in the running state and are released before it
* converges, so the operating point found is the circuit's own. From the
* all-zero start the full-circuit operating points failed at random
* (design notes 1.21).
.nodeset v(vinit)=0.6 v(leg1)=0.59 v(leg2)=0.59 v(q2)=0.53 v(pg)=0.65 v(a1)=0.77 v(load)=0.78 v(tail)=0.39

.ends bgr_core
