* ==============================================================================
* mocir_top.spice    MOCIR macro, two branches and sequencer
* ==============================================================================

.subckt mocir_top vdda vddd vss vout clk rst_n wcode0 wcode1 wcode2 wcode3
+ iso_a iso_b

* Branches
Xa vdda vss vout iso_a vbuf_a hi_ref_a lo_ref_a hi_a lo_a ok_a nbias_a
+ nbias_b wcode0 wcode1 wcode2 wcode3 mocir_branch
Xb vdda vss vout iso_b vbuf_b hi_ref_b lo_ref_b hi_b lo_b ok_b nbias_b
+ nbias_a wcode0 wcode1 wcode2 wcode3 mocir_branch

* Shared pair
* Branch A's ladder against vbuf_b, so diff rises when the branches part by
* more than the window.
Xdiff_high vdda vss vbuf_b hi_ref_a hi_d nbias_a nbias_b win_comp
Xdiff_low  vdda vss lo_ref_a vbuf_b lo_d nbias_a nbias_b win_comp

* Hold capacitor
Xhold vout vss cout

* Sequencer
Xseq clk rst_n hi_a lo_a hi_b lo_b hi_d lo_d ok_a ok_b iso_a iso_b vddd vss mocir_seq

.ends mocir_top
