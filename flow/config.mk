# pf_seq on sky130hd, stock ORFS flow

export DESIGN_NAME = pf_seq
export PLATFORM    = sky130hd

SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES  = $(abspath $(SEQ_FLOW_DIR)/../rtl/pf_seq.sv)
export SDC_FILE       = $(SEQ_FLOW_DIR)/pf_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The CTS stage erases SDC_FILE before POST_CTS_TCL runs, so the constraints
# are passed again under a name of our own.
export SEQ_SDC_FILE = $(SDC_FILE)

# Timing corners
# At 1.60 V the kit's ss view is slower at -40 C than at 100 C, and it matches
# the specification's slow corner. The ff view at -40 C is faster than the
# specification's ff corner at 85 C, so hold is judged on the safe side.
export KIT_LIB_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl
