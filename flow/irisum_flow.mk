# Irisum OpenROAD flow settings shared by the logic blocks

IRISUM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
IRISUM_ROOT := $(abspath $(IRISUM_FLOW_DIR)/..)
IRISUM_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export VERILOG_FILES = $(IRISUM_ROOT)/rtl/$(DESIGN_NAME).sv
export SDC_FILE = $(IRISUM_FLOW_DIR)/$(DESIGN_NAME).sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners that the figures are taken at
export CORNERS = slow fast
export SLOW_LIB_FILES = $(IRISUM_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(IRISUM_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree with the project SDC, under a name that the flow does not erase
export SKIP_CTS_REPAIR_TIMING = 1
export IRISUM_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(IRISUM_FLOW_DIR)/irisum_cts.tcl

# Pad the tie cell before every legalisation
export PRE_DETAIL_PLACE_TCL = $(IRISUM_FLOW_DIR)/irisum_padding.tcl
export PRE_CTS_TCL = $(IRISUM_FLOW_DIR)/irisum_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(IRISUM_FLOW_DIR)/irisum_padding.tcl

# Fix the router's seed, the only one in the flow
export OR_SEED = 1
