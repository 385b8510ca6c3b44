FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cfd_trim
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/cfd_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/cfd_trim.sdc
export ABC_AREA           = 1

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4

# TIMING REPAIR
# The output budgets count from the mean clock arrival, so the SDC is read
# again once the tree exists and timing is repaired after that. SDC_FILE is
# cleared before that step, so the hook gets the path under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CFD_TRIM_SDC           = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# LEGALISATION
export PRE_DETAIL_PLACE_TCL            = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                     = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL            = $(FLOW_DIR)/padding.tcl
