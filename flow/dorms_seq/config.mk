# ==========================================================================
# config.mk  stock OpenROAD flow settings for dorms_seq
# ==========================================================================

SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT     := $(abspath $(SEQ_FLOW_DIR)/../..)

export DESIGN_NAME        = dorms_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/dorms_seq.sv
export SDC_FILE           = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# --------------------------------------------------------------------------
# Floorplan and placement
# --------------------------------------------------------------------------

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# The platform's tracks miss the 0.48 x 0.42 cell grid, which slows routing.
export MAKE_TRACKS   = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# --------------------------------------------------------------------------
# Clock tree and repair
# --------------------------------------------------------------------------
# The Liberty fan-out limit of 8 binds the clock nets too, so leaf clusters
# hold at most 8 sinks and the root is buffered every 100 um.

export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# --------------------------------------------------------------------------
# Route and finish
# --------------------------------------------------------------------------
# Fillers go in after detailed routing, where the router never checks them.
# The kit's decap cells carry Metal1 inside the cell that can meet routed
# wires, so only the plain fillers are used.

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
