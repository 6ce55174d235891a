* ==============================================================================
* mocir_branch.spice    One MOCIR branch, core to isolation switch
* ==============================================================================

.subckt mocir_branch vdda vss vout iso vbuf hi_ref lo_ref trip_hi trip_lo ok nbias
+ nbias_other wcode0 wcode1 wcode2 wcode3

* Core and buffer
* amp_out and pg are the core's loop break, joined here.
Xcore   vdda vss vinit pg pg nbias ok bgr_core
Xbuffer vdda vss vinit vbuf vbuf nbias vbuf ugbuf

* Window
* The comparators take half their tail from the other branch's nbias, so a
* stopped core still trips its own branch.
Xladder vdda vss vbuf hi_ref lo_ref wcode0 wcode1 wcode2 wcode3 nbias tap_ladder
Xhigh   vdda vss vout hi_ref trip_hi nbias nbias_other win_comp
Xlow    vdda vss lo_ref vout trip_lo nbias nbias_other win_comp

* Isolation
Xdrive  vdda vss iso en en_b tg_drive
Xswitch vbuf vout en en_b vdda vss iso_switch

.ends mocir_branch
