GATMO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GATMO_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gatmo_selftest
export PLATFORM = sky130hd

export VERILOG_FILES = $(GATMO_FLOW)/../rtl/gatmo_selftest.sv
export SDC_FILE = $(GATMO_FLOW)/constraint.sdc
export GATMO_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Slow is the macro's cold low-supply corner. Fast is the quickest library in the
# supply range, since hold is checked there.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(GATMO_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(GATMO_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = 2

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
