* ==============================================================================
* iso_switch.spice    Branch isolation switch, 50 kohm and TG
* ==============================================================================

.subckt iso_switch vbuf vout en en_b vdda vss

* Series resistor
* With the other branch's 50 kohm this sets the 25 kohm source of VOUT.
XR1 vbuf mid vss rppd w=0.5u l=98.2u  $ 50 kohm at 513 ohm/um

* Transmission gate
* It sits on the VOUT side, so only its own channel charge reaches the 60 pF
* when it opens. W of 20 um keeps Ron under 5 kohm at ss_cold, where the
* NMOS sees 0.48 V of gate drive at 0.6 V.
XMN1 mid en   vout vss  sg13_lv_nmos w=20u l=0.13u ng=4 as=3.0p ad=3.0p ps=24u pd=24u  $ Ron under 5 kohm at ss_cold
XMP1 mid en_b vout vdda sg13_lv_pmos w=20u l=0.13u ng=4 as=3.0p ad=3.0p ps=24u pd=24u  $ equal width halves the net charge

* Estimated wire loads
Cw1 mid vss 5f  $ estimated wire load

.ends iso_switch
