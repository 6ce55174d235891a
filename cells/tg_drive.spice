* ==============================================================================
* tg_drive.spice    Gate drivers for the isolation switch
* ==============================================================================

.subckt tg_drive vdda vss iso en en_b

* en, high while the branch is connected
* Sized for a 1 ns edge into about 60 fF of switch gate and wire.
XMP1 en iso vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u    $ 2x the NMOS for equal edges
XMN1 en iso vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ minimum L for speed

* en_b, the complement
XMP2 en_b en vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u  $ as above
XMN2 en_b en vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ as above

* Estimated wire loads
Cw1 en   vss 10f  $ estimated wire load, driver to switch
Cw2 en_b vss 10f  $ estimated wire load, driver to switch

.ends tg_drive
