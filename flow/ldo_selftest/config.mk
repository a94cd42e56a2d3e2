# ldo_selftest on sky130hd

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)
PDK_ROOT ?= /opt/pdk
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ldo_selftest
export PLATFORM = sky130hd

# sources
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ldo_selftest_limits.sv $(PROJECT_ROOT)/rtl/ldo_selftest.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# The SDC is sourced again after the tree is built, and the flow has unset
# SDC_FILE by then, so the post-CTS script gets the path under its own name.
export SEQUENCER_SDC = $(FLOW_DESIGN_DIR)/constraint.sdc

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Timing is repaired in POST_CTS_TCL instead, after the SDC has budgeted the
# ports against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
