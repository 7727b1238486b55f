FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = control
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/control.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the period from the SDC in ns but hands it to ABC as ps.
export ABC_CLOCK_PERIOD_IN_PS = 40000

# CORNERS
# The slow view lies just outside the specified range (1.60 V and 100 C). The fastest view in
# the kit is 1.95 V at -40 C, 30 mV short of the highest supply. Worst hold slack moved by only
# 30 ps from the 1.76 V view to this one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
# The last met4 stripe runs along the core edge, and its via pads on met3 came within spacing
# of the pins on the die edge with the default 1 um margin.
export CORE_MARGIN = 5
export PLACE_DENSITY = 0.60

# TIMING REPAIR
# Repair after the tree runs from post_cts.tcl, once the SDC has moved the port budgets onto
# the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CONTROL_SDC = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export NUM_CORES = 1
