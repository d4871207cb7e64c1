# ==============================================================================
# config.mk
# Sequencer through the stock OpenROAD flow
# ==============================================================================
HORPOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = seq
export DESIGN_NICKNAME    = seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(HORPOT)/rtl/seq.sv
export SDC_FILE           = $(HORPOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The kit's Liberty is newer than the platform's copy, so every view comes
# from the kit. The typical corner is loaded for the power-down leakage only.
export CORNERS        = slow fast typ
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(HORPOT)/flow/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# Liberty limits fanout to 8, and the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
export FASTROUTE_TCL = $(HORPOT)/flow/fastroute.tcl

# Decap cells would add leakage in power-down and break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(HORPOT)/flow/final_report.tcl
