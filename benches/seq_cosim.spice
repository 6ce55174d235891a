* ==============================================================================
* seq_cosim.spice    Sequencer as event-driven logic with kit pin buffers
* ==============================================================================
* The synthesised gate-level netlist runs in Icarus through d_cosim. Every
* pin passes a kit sg13g2_buf_1 on VDDD as transistors, so the analog side
* sees real input gates and real output drivers. The clock enters as a
* digital net from the bench's d_source.

.subckt mocir_seq clk rst_n hi_a lo_a hi_b lo_b hi_d lo_d ok_a ok_b iso_a iso_b vddd vss

* Input buffers
Xin_rst  rst_buf  rst_n vddd vss sg13g2_buf_1
Xin_hia  hia_buf  hi_a  vddd vss sg13g2_buf_1
Xin_loa  loa_buf  lo_a  vddd vss sg13g2_buf_1
Xin_hib  hib_buf  hi_b  vddd vss sg13g2_buf_1
Xin_lob  lob_buf  lo_b  vddd vss sg13g2_buf_1
Xin_hid  hid_buf  hi_d  vddd vss sg13g2_buf_1
Xin_lod  lod_buf  lo_d  vddd vss sg13g2_buf_1
Xin_oka  oka_buf  ok_a  vddd vss sg13g2_buf_1
Xin_okb  okb_buf  ok_b  vddd vss sg13g2_buf_1

* Into the logic
.model seq_adc adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p)
Ain [rst_buf hia_buf loa_buf hib_buf lob_buf hid_buf lod_buf oka_buf okb_buf]
+ [rst_d hia_d loa_d hib_d lob_d hid_d lod_d oka_d okb_d] seq_adc

* Logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mocir_seq.vvp"] delay=10p
Alogic [clk rst_d hia_d loa_d hib_d lob_d hid_d lod_d oka_d okb_d] [isoa_d isob_d] seq_logic

* Out of the logic
* An unknown output reads as low, the reset state of both gates.
.model seq_dac dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=50p t_fall=50p)
Aout [isoa_d isob_d] [isoa_x isob_x] seq_dac

* Output buffers
Xout_isoa iso_a isoa_x vddd vss sg13g2_buf_1
Xout_isob iso_b isob_x vddd vss sg13g2_buf_1

.ends mocir_seq
