* ==============================================================================
* rig.spice    Full-circuit rig, sequencer as event-driven logic
* ==============================================================================

.include $ROOT/benches/rig_macro.spice
.include $ROOT/benches/seq_cosim.spice

* Clock, 16 MHz
* The edges sit at the midpoints of the analog clock's 0.5 ns edges.
.model clock_16m d_source(input_file="$ROOT/build/rtl/clock_16m.txt")
Aclock [clk] clock_16m

