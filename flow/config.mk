# =====================================================================
# config.mk   ORFS settings of the sequencer on ihp-sg13g2
# =====================================================================
# Run through flow/run.py, which sets TSB_ROOT (the project root) and
# TSB_FLOW_DIR (the build folder).

# ---------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------
export DESIGN_NAME      = tsb_seq
export DESIGN_NICKNAME  = tsb_seq
export PLATFORM         = ihp-sg13g2
export PLATFORM_DIR     = $(TSB_FLOW_DIR)/platform/ihp-sg13g2

export VERILOG_FILES    = $(TSB_ROOT)/rtl/tsb_seq.sv
export SDC_FILE         = $(TSB_ROOT)/flow/constraint.sdc

# ---------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES   = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------
# The platform's power ring needs a core of about 100 um.
export DIE_AREA         = 0 0 150 150
export CORE_AREA        = 25 25 125 125
export PLACE_DENSITY    = 0.45

# Decap cells next to the router's wires break rule M1.b.
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------------
# Clock tree and repair
# ---------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the clock tree leaves too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1
