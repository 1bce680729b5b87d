# ============================================================================
# config.mk  OpenROAD flow settings for the sequencer
# ============================================================================

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR  := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(PROJECT_DIR)/rtl/ctrl.sv
export SDC_FILE        = $(FLOW_DIR)/ctrl.sdc

# ----------------------------------------------------------------------------
# Liberty corners
# ----------------------------------------------------------------------------

# Timing is repaired and reported at both ends of the fast-mode supply range,
# from the kit's own Liberty rather than the platform's older copy.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES       = $(SLOW_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The RTL's hand-placed gates (delay gates, reset gate and output buffers)
# are marked dont_touch before any buffer removal or resizing.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree as well. With reset_n
# skipped, latency balancing of the branch into the cycle flag's reset gate
# crashed the tree builder, and -no_insertion_delay avoids it.
export CTS_ARGS          = -sink_clustering_enable -repair_clock_nets \
                           -sink_clustering_size 8 -distance_between_buffers 100 \
                           -no_insertion_delay
export PRE_CTS_TCL       = $(FLOW_DIR)/cts.tcl

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Finish
# ----------------------------------------------------------------------------

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
