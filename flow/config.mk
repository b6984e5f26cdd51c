# ==============================================================================
# config.mk   ORFS design configuration of the calibration logic
# ==============================================================================

export DESIGN_NAME     = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM        = ihp-sg13g2

# PROJECT_ROOT and CALIBRATION_SOURCE come from run_flow.sh
export VERILOG_FILES      = $(CALIBRATION_SOURCE)
export SDC_FILE           = $(PROJECT_ROOT)/flow/calibration.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Both corners are timed and repaired in one run. Without CORNERS the flow
# repairs the typical library alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired to 0.1 ns, to cover the step from estimated parasitics to
# the final extraction
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The platform's power ring needs a core of 100 um or more, 20 um inside the
# die. Every edge lies on the 3.36 um grid common to both track pitches.
export DIE_AREA      = 0 0 151.2 151.2
export CORE_AREA     = 20.16 20.16 131.04 131.04
export PLACE_DENSITY = 0.55

# Decap cells break rule M1.b in the kit's DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

# The platform's tracks miss the cells' pin grid, and pin access and detailed
# routing then take about three times as long. run_flow.sh writes tracks at
# 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and a global routing
# adjustment of 0.3.
export MAKE_TRACKS   = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 also binds the clock tree. Its 67 sinks need
# nine or more leaf buffers, so the root needs branch buffers below it. The
# tree builder places them at a buffer distance of 50 um, but at 100 um it
# placed none and the root drove all 16 leaves.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ------------------------------------------------------------------------------
# Machine
# ------------------------------------------------------------------------------

# CI's 8 cores. On a shared machine, set NUM_CORES in the environment.
export NUM_CORES ?= 8
