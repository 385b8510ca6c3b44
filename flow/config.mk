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
# A fixed die, so that the pins of flow/io.tcl land where the channel's wires
# meet them: 149 sites by 24 rows, two rows clear of the top and bottom edges, about 40 % utilisation
export DIE_AREA       = 0 0 76.82 76.16
export CORE_AREA      = 4.14 5.44 72.68 70.72
export IO_CONSTRAINTS = $(FLOW_DIR)/io.tcl

# CELLS
# Magic's rules find the kit's clkdlybuf4s15 poly short of its contacts
# (licon.8a), twice in every instance, so the channel's DRC would fail on them
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2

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
