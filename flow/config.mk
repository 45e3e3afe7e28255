# ricochet_seq on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# name the design
export DESIGN_NAME = ricochet_seq
export DESIGN_NICKNAME = ricochet_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/ricochet_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/ricochet_seq.sdc

# The post-CTS hook sources the constraints again, and ORFS has unset
# SDC_FILE by then, so the path is passed under a second name.
export RICOCHET_SDC = $(SDC_FILE)

# time a slow and a fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# size the floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# repair timing after the tree
# The ports are timed against the built tree, so repair runs in the
# post-CTS hook once the constraints have been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# report each corner's worst paths on the routed design
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# run on one thread
export NUM_CORES = 1
