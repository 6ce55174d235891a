* ==============================================================================
* rig_macro.spice    mocir_top with its window code and loads
* ==============================================================================
* The including rig provides the sequencer view and the clock; the deck
* provides vdda, vddd and rst_n.

.include $ROOT/cells/mocir_branch.spice
.include $ROOT/cells/mocir_top.spice

* Window code 7 (16 mV)
Rw0 vddd wcode0 1k
Rw1 vddd wcode1 1k
Rw2 vddd wcode2 1k
Rw3 0    wcode3 1k

* Macro
Xtop vdda vddd 0 vout clk rst_n wcode0 wcode1 wcode2 wcode3 iso_a iso_b mocir_top

* Loads
* 1 pF LDO error-amplifier gate on VOUT, and a telemetry input on each ISO pin
Xldo vout 0 cap_cmim w=25.8u l=25.8u
Cia  iso_a 0 10f
Cib  iso_b 0 10f

* Reset pin load, estimated
* Without it the 50 ohm reset source drives a few fF of gate, a time constant
* of a fraction of a picosecond.
Cpin_rst rst_n 0 50f

