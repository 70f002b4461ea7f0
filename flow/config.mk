# ----------------------------------------------------------------------
# config.mk: stock ORFS settings for bontra_seq
# ----------------------------------------------------------------------

export DESIGN_NAME     = bontra_seq
export DESIGN_NICKNAME = bontra_seq
export PLATFORM        = ihp-sg13g2

export SEQ_FLOW      := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES  = $(SEQ_FLOW)../rtl/bontra_seq.sv
export SDC_FILE       = $(SEQ_FLOW)constraint.sdc

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# The platform's power ring needs a core of 100 um or more, set 20 um
# inside the die, so the block is far larger than its cells.
export DIE_AREA      = 0 0 140.16 140.28
export CORE_AREA     = 20.16 20.16 120 120.12
export PLACE_DENSITY = 0.50

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS   = $(SEQ_FLOW)tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW)fastroute.tcl

# ----------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT   = 100

# ----------------------------------------------------------------------
# Finish
# ----------------------------------------------------------------------

# Decap cells break rule M1.b, so rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
