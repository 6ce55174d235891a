# ==============================================================================
# synth_seq.tcl    Yosys synthesis of mocir_seq to sg13g2_stdcell
# ==============================================================================

yosys -import

set liberty $::env(LIBERTY)
set out     $::env(OUT)

# Read
read_liberty -lib $liberty
read_slang rtl/mocir_seq.sv --top mocir_seq

# Map
synth -top mocir_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Write
stat -liberty $liberty
write_json $out/mocir_seq.json
write_verilog -noattr $out/mocir_seq.v
