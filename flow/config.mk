# ----------------------------------------------------------------------------
# config.mk  ORFS design configuration of the sequencer
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR   = $(FLOW_HOME)/platforms/ihp-sg13g2/lib

# ============================================================================
# Design
# ============================================================================

export DESIGN_NAME        = athwart_seq
export DESIGN_NICKNAME    = athwart_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(RTL_DIR)/athwart_seq.sv $(RTL_DIR)/athwart_sar.sv
export SDC_FILE           = $(FLOW_DIR)/athwart_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ============================================================================
# Corners
# ============================================================================

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.02
export HOLD_SLACK_MARGIN  = 0.05

# ============================================================================
# Floorplan and placement
# ============================================================================

# The platform's power ring wants a core of about 100 um
export DIE_AREA           = 0 0 150 150
export CORE_AREA          = 20 20 130 130
export PLACE_DENSITY      = 0.60
export IO_CONSTRAINTS     = $(FLOW_DIR)/pins.tcl

# The DAC codes leave straight from their registers; the macro buffers them
export BUFFER_PORTS_ARGS  = -inputs

export PRE_FLOORPLAN_TCL  = $(FLOW_DIR)/inverted_outputs.tcl
export POST_FLOORPLAN_TCL = $(FLOW_DIR)/dac_rows.tcl

export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ============================================================================
# Clock tree
# ============================================================================

# Liberty limits every net to a fanout of 8, the clock too. The stock tree
# built with these settings is replaced by post_cts.tcl, which also does the
# timing repair that the flow would do here.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 60
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ============================================================================
# Route and finish
# ============================================================================

# Decap cells break rule M1.b in the kit's DRC, so fill cells only
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL           = 1
export OR_SEED            = 42
