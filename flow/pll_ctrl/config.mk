# pll_ctrl on sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
LIBERTY_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

# sources and constraints
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/pll_ctrl/constraint.sdc

# synthesis
# The kit's full adders are slow at the slow corner, so abc maps the watchdog's arithmetic to gates instead.
export ADDER_MAP_FILE :=

# timing corners
# The kit has no library at 125 C or at 1.71 V. The slow corner is therefore ss at 1.60 V and 100 C, below the
# lowest supply, and the fast one ff at 1.95 V and -40 C, above the highest.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/pll_ctrl/corner_report.tcl

# floorplan
export CORE_UTILIZATION = 50
export CORE_MARGIN      = 2

# one thread, since the flow shares the machine with the benches
export NUM_CORES = 1
