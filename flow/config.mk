# MINTRA sequencer on sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = mintra_sequencer
export DESIGN_NICKNAME = mintra_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/mintra_sequencer.sv
export SDC_FILE      = $(FLOW_CONFIG_DIR)/constraint.sdc

# Time the slow and fast corners of the kit library
STDCELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Repair hold with some margin beyond the derate. At 0.2 ns the fast corner's hold repair
# reached the resizer's buffer limit once the return-unit outputs were added.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5
