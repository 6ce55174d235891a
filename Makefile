# ==============================================================================
# Makefile    MOCIR build and sign-off targets
# ==============================================================================

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_V   := $(STDCELL)/verilog
PYTHON   ?= python3
BUILD    := build

.PHONY: all seq logic cells layout pex qarray test unit signoff strike function-transistor window-codes-decks window-codes window-codes-narrow strike-sweep core-restart supply-step-branch crossings strike-worst-mismatch model-temperature model-strikes two-strikes plots clean

all: seq logic cells layout pex

# Sequencer netlist
seq: $(BUILD)/rtl/mocir_seq.spice

$(BUILD)/rtl/mocir_seq.spice: rtl/mocir_seq.sv scripts/synth_seq.tcl scripts/json_to_spice.py
	mkdir -p $(BUILD)/rtl
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT=$(BUILD)/rtl yosys -q -l $(BUILD)/rtl/synth.log -c scripts/synth_seq.tcl
	$(PYTHON) scripts/json_to_spice.py $(BUILD)/rtl/mocir_seq.json $@ \
	    --top mocir_seq --cells $(STDCELL)/spice/sg13g2_stdcell.spice

# Sequencer as event-driven logic
# The full-circuit benches run the gate-level netlist in Icarus through
# d_cosim, on timing-free copies of the kit's cell models, and take the
# bench clock from a d_source edge file.
logic: $(BUILD)/rtl/mocir_seq.vvp $(BUILD)/rtl/clock_16m.txt

$(BUILD)/rtl/mocir_seq.v: $(BUILD)/rtl/mocir_seq.spice

$(BUILD)/rtl/sg13g2_cells.v: scripts/gen_cell_models.py
	mkdir -p $(BUILD)/rtl
	$(PYTHON) scripts/gen_cell_models.py $(CELL_V)/sg13g2_stdcell.v -o $@

$(BUILD)/rtl/mocir_seq.vvp: $(BUILD)/rtl/mocir_seq.v $(BUILD)/rtl/sg13g2_cells.v
	iverilog -g2012 -s mocir_seq -o $@ $(CELL_V)/sg13g2_udp.v $(BUILD)/rtl/sg13g2_cells.v $<

$(BUILD)/rtl/clock_16m.txt: scripts/gen_clock.py
	mkdir -p $(BUILD)/rtl
	$(PYTHON) scripts/gen_clock.py --length-us 100 -o $@

# Drawn bandgap core
# The script also redraws the committed picture, layout/bgr_core.png. The
# own kit-rule check runs on every make, and fails it on a violation.
layout: $(BUILD)/gds/bgr_core.gds
	$(PYTHON) scripts/kit_rules.py $< bgr_core

$(BUILD)/gds/bgr_core.gds: layout/bgr_core.py
	mkdir -p $(BUILD)/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bgr_core.py
	test -s $@

# Extracted core for the benches
# Magic's extraction of the drawn core (signoff extract), with the
# schematic's selft=0 and nodesets added; mocir.toml simulates this copy.
pex: $(BUILD)/pex/bgr_core.spice

$(BUILD)/pex/bgr_core.spice: $(BUILD)/gds/bgr_core.gds cells/bgr_core.spice cells/bgr_qarray.spice scripts/pex_bench.py
	signoff extract signoff/bgr_core.toml bgr_core
	$(PYTHON) scripts/pex_bench.py $(BUILD)/extracted/bgr_core.spice cells/bgr_core.spice -o $@

# Generated npn array and strike sources
# The committed netlists must equal what their generators write now.
cells:
	mkdir -p $(BUILD)/cells
	$(PYTHON) scripts/gen_qarray.py -o $(BUILD)/cells/bgr_qarray.spice
	diff -q $(BUILD)/cells/bgr_qarray.spice cells/bgr_qarray.spice
	$(PYTHON) scripts/gen_strikes.py -o $(BUILD)/cells/strike_sources.spice
	diff -q $(BUILD)/cells/strike_sources.spice benches/strike_sources.spice

qarray:
	$(PYTHON) scripts/gen_qarray.py -o cells/bgr_qarray.spice

# Tests
# The unit tests cover the project's own scripts; signoff judges the circuit
# (mocir.toml) and the drawn core (bgr_core.toml).
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/mocir.toml
	signoff run signoff/bgr_core.toml

# Main job: the whole circuit at tt through a strike on branch A
strike: all
	signoff sim signoff/mocir.toml function --corner tt

# Record: the function deck with the sequencer as kit transistors
# The same deck and configuration, with the all-transistor rig swapped in,
# at tt and ss_cold. Figures are printed for the design notes.
RECORDS := $(BUILD)/records

function-transistor: all
	mkdir -p $(RECORDS)
	sed 's#benches/rig.spice#benches/rig_transistor.spice#' benches/function.sp > $(RECORDS)/function_transistor.sp
	sed 's#"benches/function.sp"#"$(RECORDS)/function_transistor.sp"#' signoff/mocir.toml > $(RECORDS)/mocir_transistor.toml
	grep -q rig_transistor $(RECORDS)/function_transistor.sp
	grep -q function_transistor $(RECORDS)/mocir_transistor.toml
	signoff sim $(RECORDS)/mocir_transistor.toml function --corner tt
	signoff sim $(RECORDS)/mocir_transistor.toml function --corner ss_cold

# Record: the function deck at every window code
# The code pins' fixed ties give way to benches/window_code.spice, and the
# run sweeps window_code over all 16 codes at tt and ss_cold.
CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

window-codes-decks: all
	mkdir -p $(RECORDS)
	sed -e '/^Rw[0-3] /d' -e 's#^\* Window code 7 (16 mV)#.include $$ROOT/benches/window_code.spice#' \
	    benches/rig_macro.spice > $(RECORDS)/rig_macro_code.spice
	sed 's#benches/rig_macro.spice#$(RECORDS)/rig_macro_code.spice#' benches/rig.spice > $(RECORDS)/rig_code.spice
	sed 's#benches/rig.spice#$(RECORDS)/rig_code.spice#' benches/function.sp > $(RECORDS)/function_code.sp
	sed 's#"benches/function.sp"#"$(RECORDS)/function_code.sp"#' signoff/mocir.toml > $(RECORDS)/mocir_code.toml
	grep -q window_code.spice $(RECORDS)/rig_macro_code.spice
	! grep -q '^Rw' $(RECORDS)/rig_macro_code.spice
	grep -q rig_code $(RECORDS)/function_code.sp
	grep -q function_code $(RECORDS)/mocir_code.toml

window-codes: window-codes-decks
	signoff sim $(RECORDS)/mocir_code.toml function --corner tt,ss_cold --at window_code=$(CODES) \
	    --out $(RECORDS)/window_codes > $(RECORDS)/window_codes.txt; \
	    status=$$?; cat $(RECORDS)/window_codes.txt; exit $$status

# Record: the narrow window codes with strikes far apart
# At codes 0 to 4 the struck branch comes back into its window later than
# the function deck's second strike, 2 us after the first. This copy moves
# the second strike to 6.5 us and runs to 12.5 us, at codes 0 to 4.
NARROW_CODES := 0,1,2,3,4

window-codes-narrow: window-codes-decks
	sed -e 's#^\.param t_second  = 2\.5u#.param t_second  = 6.5u#' -e 's#^tran 0\.5n 4\.5u#tran 0.5n 12.5u#' \
	    -e 's#from=2\.5u#from=6.5u#g' -e 's#to=4\.5u#to=12.5u#g' -e 's#at=4\.45u#at=12.45u#' \
	    -e 's#(t_open2 - 2\.5u)#(t_open2 - 6.5u)#' $(RECORDS)/function_code.sp > $(RECORDS)/function_code_narrow.sp
	sed 's#"benches/function.sp"#"$(RECORDS)/function_code_narrow.sp"#' signoff/mocir.toml > $(RECORDS)/mocir_code_narrow.toml
	! grep -q '[^0-9.]2\.5u\|[^0-9.]4\.5u\|[^0-9.]4\.45u' $(RECORDS)/function_code_narrow.sp
	grep -q function_code_narrow $(RECORDS)/mocir_code_narrow.toml
	signoff sim $(RECORDS)/mocir_code_narrow.toml function --corner tt,ss_cold --at window_code=$(NARROW_CODES) \
	    --out $(RECORDS)/window_codes_narrow > $(RECORDS)/window_codes_narrow.txt; \
	    status=$$?; cat $(RECORDS)/window_codes_narrow.txt; exit $$status

# Record: the strike sweep
# Each run strikes one node of one branch's core or buffer with 200 fC,
# raised then lowered; strike_node follows the order of
# scripts/gen_strikes.py.
NODES          := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14
SWEEP_CORNERS  ?= tt,ss_cold,ff_hot
SWEEP_BRANCHES ?= 1,2

strike-sweep: all
	mkdir -p $(RECORDS)
	signoff sim signoff/mocir.toml strike_sweep --corner $(SWEEP_CORNERS) --at strike_node=$(NODES) \
	    --at strike_branch=$(SWEEP_BRANCHES) --at strike_fc=200 \
	    --out $(RECORDS)/strike_sweep > $(RECORDS)/strike_sweep.txt; \
	    status=$$?; cat $(RECORDS)/strike_sweep.txt; exit $$status

# Record: restart of a stopped core
# One core and its buffer, the mirror gate held at VDDA and released, at
# every corner.
core-restart: all
	mkdir -p $(RECORDS)
	signoff sim signoff/mocir.toml core_restart --corner tt,ss_cold,ff_hot \
	    --out $(RECORDS)/core_restart > $(RECORDS)/core_restart.txt; \
	    status=$$?; cat $(RECORDS)/core_restart.txt; exit $$status

# Record: one branch through the supply step
# The core's and buffer's largest step per edge, one branch and no
# sequencer, at every corner.
supply-step-branch: all
	mkdir -p $(RECORDS)
	signoff sim signoff/mocir.toml supply_step_branch --corner tt,ss_cold,ff_hot \
	    --out $(RECORDS)/supply_step_branch > $(RECORDS)/supply_step_branch.txt; \
	    status=$$?; cat $(RECORDS)/supply_step_branch.txt; exit $$status

# Record: the crossings
# Each block's shortest bench (tc and psrr for the core, stability for the
# core and buffer loops, function for the window, gates and sequencer, and
# one branch through the supply edges) at the corners of
# records/crossings.toml.
CROSSINGS := ss_hot,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs,vdda_low,vdda_high

crossings: all
	mkdir -p $(RECORDS)
	signoff sim records/crossings.toml tc psrr stability function supply_step_branch --corner $(CROSSINGS) \
	    --out $(RECORDS)/crossings > $(RECORDS)/crossings.txt; \
	    status=$$?; cat $(RECORDS)/crossings.txt; exit $$status

# Record: the strike bench on the worst mismatch sample at ff_hot
# signoff sim runs samples 1 to N of a draw, so the mismatch bench runs
# two samples of each of 15 draws at ff_hot; the strike bench, given
# samples by records/worst_mismatch.toml, then runs the draw that holds
# the largest branch difference, and its sample of that number is the
# record. The mismatch row's verdict on two samples is not the record, so
# the loop goes on past it; worst_sample.py fails on any run without its
# figure.
WORST_SEEDS := 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
WORST       := $(RECORDS)/worst_mismatch

strike-worst-mismatch: all
	rm -rf $(WORST)
	mkdir -p $(WORST)
	for seed in $(WORST_SEEDS); do \
	    signoff sim signoff/mocir.toml mismatch --corner ff_hot --samples 2 --seed $$seed \
	        --out $(WORST)/mismatch_$$seed >> $(WORST)/mismatch.txt; \
	done
	$(PYTHON) scripts/worst_sample.py $(WORST)/mismatch_* > $(WORST)/choice.txt
	cat $(WORST)/choice.txt
	signoff sim records/worst_mismatch.toml strike --corner ff_hot --samples 2 --at strike_fc=200 \
	    --seed $$(sed -n 's/^seed = //p' $(WORST)/choice.txt) \
	    --out $(WORST)/strike > $(WORST)/strike.txt; \
	    status=$$?; cat $(WORST)/strike.txt; exit $$status

# Record: a second branch struck while the first is isolated
# 1 pC on branch A's mirror gate, then 200 fC on B's core output 1 us later,
# at every corner.
two-strikes: all
	mkdir -p $(RECORDS)
	signoff sim signoff/mocir.toml two_strikes --corner tt,ss_cold,ff_hot \
	    --out $(RECORDS)/two_strikes > $(RECORDS)/two_strikes.txt; \
	    status=$$?; cat $(RECORDS)/two_strikes.txt; exit $$status

# Record: the model's temperature curve
# One branch over temperature at every corner, fitted and run through the
# model, then 30 mismatch samples of the same run at tt, from which the
# model draws 1000 parameter sets of two branches.
MODEL_SAMPLES := 30

model-temperature: all
	mkdir -p $(RECORDS)
	signoff sim records/model.toml model_curve --corner tt,ss_cold,ff_hot \
	    --out $(RECORDS)/model_curve > $(RECORDS)/model_curve.txt; \
	    status=$$?; cat $(RECORDS)/model_curve.txt; test $$status -eq 0
	signoff sim records/model.toml model_curve --corner tt --samples $(MODEL_SAMPLES) \
	    --out $(RECORDS)/model_curve_mismatch > $(RECORDS)/model_curve_mismatch.txt; \
	    status=$$?; cat $(RECORDS)/model_curve_mismatch.txt; test $$status -eq 0
	$(PYTHON) scripts/model_records.py mismatch $(RECORDS)/model_curve_mismatch \
	    -o $(RECORDS)/model_mismatch > $(RECORDS)/model_mismatch.txt; \
	    status=$$?; cat $(RECORDS)/model_mismatch.txt; exit $$status

# Record: the model's strike sweep
# At every corner, every strike node and sign of branch A is fitted from a
# block run and struck in the model at every window code.
model-strikes: all
	mkdir -p $(RECORDS)
	signoff sim records/model.toml model_strikes --corner tt,ss_cold,ff_hot \
	    --out $(RECORDS)/model_strikes > $(RECORDS)/model_strikes.txt; \
	    status=$$?; cat $(RECORDS)/model_strikes.txt; exit $$status

# Datasheet plots
# Drawn from the files of the last signoff run of mocir.toml; needs
# matplotlib.
plots:
	$(PYTHON) scripts/plots.py $(BUILD)/signoff/mocir -o doc/plots

clean:
	rm -rf $(BUILD)
