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

# The 125 ns clock leaves ample slack. ABC's speed script mapped the two
# channels to about 2,600 cells and 30,000 um2, where the area script gives
# about 1,400 cells and 16,800 um2.
export ABC_AREA = 1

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
# die. Every edge lies on the 3.36 um grid common to both track pitches. The
# two channels synthesise to about 17,800 um2 of cells, 55% of this core.
export DIE_AREA      = 0 0 221.76 221.76
export CORE_AREA     = 20.16 20.16 201.6 201.6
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

# The Liberty fanout limit of 8 also binds the clock tree. The gated clock's
# 113 sinks end on 32 leaf buffers of three or four sinks, and clk keeps the
# 4 free-running sinks and the gate cell. The tree builder places branch
# buffers at a buffer distance of 50 um. At 100 um it placed none on the
# single-channel logic, and the root drove all 16 leaves. With its own choice
# of buffers it built the tree of buf_16 and buf_8, 75 of the 126 uW at 8 MHz
# (typical, during calibration), against 27 of 78 uW with buf_2 and buf_4.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export CTS_BUF_LIST     = sg13g2_buf_2 sg13g2_buf_4

# ------------------------------------------------------------------------------
# Machine
# ------------------------------------------------------------------------------

# CI's 8 cores. On a shared machine, set NUM_CORES in the environment.
export NUM_CORES ?= 8
