* ==============================================================================
* rig_transistor.spice    Full-circuit rig, sequencer as kit transistors
* ==============================================================================

.include $ROOT/benches/rig_macro.spice
.include $ROOT/build/rtl/mocir_seq.spice

* Clock, 16 MHz from 50 ohm
Vclk clk_s 0 pulse(0 {vddd} 10n 0.5n 0.5n 30.75n 62.5n)
Rclk clk_s clk 50

* Clock pin load, estimated
Cpin_clk clk 0 50f
