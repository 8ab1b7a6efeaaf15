# OpenROAD flow of seltap_ctrl with two paths on sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = seltap_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(wildcard $(abspath $(FLOW_DIR)/../rtl)/*.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The quadrature receiver's controller: I and Q share one sequencer. slang takes the
# parameter as -G PATHS=2, and the top keeps its name, so the reports stay where figures.py reads.
export VERILOG_TOP_PARAMS = PATHS 2

# Floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5 5 85 85
export PLACE_DENSITY = 0.45

# Timing corners
KIT_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The stock final report gives the worst slack over both corners only, so the
# slack of each corner is appended to it.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Threads come from nproc, at most two. On a block this small, more threads only
# spin in global placement, and eight took twice the CPU time of two for the same wall time.
export NUM_CORES := $(shell echo $$(( $$(nproc) < 2 ? $$(nproc) : 2 )))
