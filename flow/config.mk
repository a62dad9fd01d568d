# ORFS design configuration of the tile's control logic (rtl/, top module tilehop_ctrl) on the asap7 platform.
# Read by the stock flow through flow/run.sh (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk).
THIS_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
REPO_DIR := $(abspath $(THIS_DIR)..)

export PLATFORM    = asap7
export DESIGN_NAME = tilehop_ctrl
export DESIGN_NICKNAME = tilehop_ctrl

# SystemVerilog through Yosys's built-in slang reader, as the control logic's page reads it
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(REPO_DIR)/rtl/*.sv))
export SDC_FILE      = $(THIS_DIR)constraint.sdc

# Synthesis maps to the worst-case (SS, 0.63 V, 100 C) library; the platform's default is the fast one.
export CORNER = WC
# Timing and repair at two corners in one session: slow = the WC lists, fast = the BC lists (FF, 0.77 V, 25 C).
# Setup is repaired where it is worst (slow), hold where it is worst (fast): repair_timing sees both corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# Repair hold to 10 ps of margin (ps, the platform's unit), so that small differences after routing stay positive.
export HOLD_SLACK_MARGIN = 10

# A small core: about 2,450 cells from synthesis, about 3,200 placed with taps, ties and repair buffers. Of the
# densities tried (utilization 35, 45 and 55 %), 35 % took the least CPU time; detailed routing is most of the run.
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.50

# No last-gasp repair iterations (setup has over 100 ps of slack at the slow corner).
export SKIP_LAST_GASP = 1

# After the final report, in its session: each corner's slack, the final placement check and the constraints as
# the timer holds them, for the bench (tilehop/bench/flow.py).
export POST_FINAL_REPORT_TCL = $(THIS_DIR)final_checks.tcl
