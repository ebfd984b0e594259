# ============================================================================
# config.mk     Sequencer settings for the stock OpenROAD flow
# ============================================================================
# Read from the run folder, beside run-time copies of the RTL and scripts.

HERE := $(dir $(abspath $(DESIGN_CONFIG)))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ============================================================================
# Design
# ============================================================================
export DESIGN_NAME        = lufbal_sequencer
export DESIGN_NICKNAME    = lufbal_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(HERE)lufbal_sequencer.sv
export SDC_FILE           = $(HERE)sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC sets its period through a variable, which the flow's own lookup for
# ABC cannot read.
export ABC_CLOCK_PERIOD_IN_PS = 625000

# ============================================================================
# Corners
# ============================================================================
# Slow is ss at -40 C and 1.60 V, just under slow_cold's 1.62 V. Fast is ff
# at -40 C and 1.95 V, because the kit's other ff view at that supply is at
# 100 C, outside the receiver's range. The typical corner gives the power
# estimate at tt.
export CORNERS            = slow fast typical
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__tt_025C_1v80.lib
export HOLD_SLACK_MARGIN  = 0.1

# ============================================================================
# Floorplan and placement
# ============================================================================
export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.6

# ============================================================================
# Clock tree
# ============================================================================
# The stock list built the tree from clkbuf_16 cells, which drew most of the
# logic's current while receiving. A 625 ns period needs none of their drive.
export CTS_BUF_LIST       = sky130_fd_sc_hd__clkbuf_2

# ============================================================================
# Run
# ============================================================================
export NUM_CORES          = 1
export OR_SEED            = 1
export PRE_FINAL_REPORT_TCL  = $(HERE)stopped_clocks.tcl
export POST_FINAL_REPORT_TCL = $(HERE)corner_slack.tcl
