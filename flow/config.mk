# ==============================================================================
# config.mk    ORFS design configuration of mocir_seq
# ==============================================================================

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB_DIR     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = mocir_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_CONFIG_DIR)/../rtl/mocir_seq.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)/mocir_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The kit's own Liberty files are read, as the platform's copies are an older
# release.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# The sign-off timing derates cells and nets by 5 %, which the flow's own
# repair does not see, so hold is repaired to a margin.
export HOLD_SLACK_MARGIN = 0.2

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 also binds the clock buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Route
# ------------------------------------------------------------------------------

# The kit's Liberty marks sg13g2_decap_4 and sg13g2_decap_8 dont_use.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
