TALC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = talc_calctl
export PLATFORM = sky130hd
export VERILOG_FILES = $(TALC_FLOW)/../rtl/talc_calctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TALC_FLOW)/talc_calctl.sdc
export ABC_AREA = 1

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# TIMING REPAIR
# The stock repair after the clock tree runs on the ports' pre-tree budgets. It is skipped, and
# post_cts.tcl reads the SDC again once the tree is built. The flow unsets SDC_FILE by then, so
# the path goes under a name of its own.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TALC_FLOW)/post_cts.tcl
export TALC_SDC = $(SDC_FILE)

# ROUTING
export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 64
