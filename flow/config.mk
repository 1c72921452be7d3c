# Vesra controller on asap7 through the stock flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM = asap7
export DESIGN_NAME = vesra_ctrl
export DESIGN_NICKNAME = vesra_ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,vesra_sync.sv vesra_reset_sync.sv vesra_lock_catch.sv \
                         vesra_fb_domain.sv vesra_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The clock tree step no longer sees SDC_FILE, so the post-tree script finds the constraints here
export VESRA_SDC = $(FLOW_DIR)/constraint.sdc
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# Synthesis maps to the slow library, and every later step times both corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Placement set for detailed routing time (doc/notes/flow-cpu.md). A 50 % core and one empty site each
# side of a cell took the bench from 433 s to 338 s of CPU, with the same slack to 2 ps and a clean route.
# A 55 % core was faster still, but a design grown by heavy timing repair no longer legalised in it.
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0
# One thread was tried and saves no CPU (428 s against 433 s), the router's two threads both do work
export NUM_CORES = 2
