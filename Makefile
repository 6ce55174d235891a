# ==============================================================================
# Makefile    MOCIR build and sign-off targets
# ==============================================================================

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON   ?= python3
BUILD    := build

.PHONY: all seq cells qarray test unit signoff strike clean

all: seq cells

# Sequencer netlist
seq: $(BUILD)/rtl/mocir_seq.spice

$(BUILD)/rtl/mocir_seq.spice: rtl/mocir_seq.sv scripts/synth_seq.tcl scripts/json_to_spice.py
	mkdir -p $(BUILD)/rtl
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT=$(BUILD)/rtl yosys -q -l $(BUILD)/rtl/synth.log -c scripts/synth_seq.tcl
	$(PYTHON) scripts/json_to_spice.py $(BUILD)/rtl/mocir_seq.json $@ \
	    --top mocir_seq --cells $(STDCELL)/spice/sg13g2_stdcell.spice

# Generated npn array
# The committed netlist must equal what its generator writes now.
cells:
	mkdir -p $(BUILD)/cells
	$(PYTHON) scripts/gen_qarray.py -o $(BUILD)/cells/bgr_qarray.spice
	diff -q $(BUILD)/cells/bgr_qarray.spice cells/bgr_qarray.spice

qarray:
	$(PYTHON) scripts/gen_qarray.py -o cells/bgr_qarray.spice

# Tests
# The unit tests cover the project's own scripts; signoff judges the circuit.
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/mocir.toml

# Main job: the whole circuit at tt through a strike on branch A
strike: all
	signoff sim signoff/mocir.toml function --corner tt

clean:
	rm -rf $(BUILD)
