# ==============================================================================
# config.mk  stock OpenROAD flow of the sequencer core
# ==============================================================================
# DESIGN_CONFIG is given as an absolute path, so the project root is found from it.
PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = sequencer_core
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT)/rtl/sequencer.sv
export SDC_FILE           = $(PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Liberty corners
# ------------------------------------------------------------------------------
# The logic runs from 1.08 to 1.32 V over -20 to 85 C. The kit's slow view at
# 1.08 V and 125 C and its fast view at 1.32 V and -40 C bound that range.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(PROJECT)/flow/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Hold is repaired with both corners loaded but judged at one corner at a
# time on the final extraction, so the repair aims 0.1 ns above zero.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
