# ==============================================================================
# mocir_seq.sdc    Timing constraints of the isolation sequencer
# ==============================================================================

current_design mocir_seq

# Clock
set clk_period 62.5

create_clock -name clk -period $clk_period [get_ports clk]

# Asynchronous inputs
# The window comparators, the running flags and rst_n change at any time with
# respect to clk. They reach the clock domain only through the flops'
# asynchronous set and clear, the re-entry synchroniser and the clock gate's
# enable, so every path from them is false. The zero input delay only keeps
# them from being reported as unconstrained inputs.
set async_inputs [get_ports {rst_n hi_a lo_a hi_b lo_b hi_d lo_d ok_a ok_b}]

set_input_delay 0 -clock clk $async_inputs
set_false_path -from $async_inputs

# Gate outputs
# iso_a and iso_b drive the analog gate drivers, which never sample them. The
# clocked reclose is given half a period to reach the pin, and the other half
# is left to the driver and the switch.
set_output_delay [expr {$clk_period / 2}] -clock clk [get_ports {iso_a iso_b}]
