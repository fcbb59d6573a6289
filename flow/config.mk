export NIPTAC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = niptac_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(NIPTAC_FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NIPTAC_FLOW_DIR)/niptac_ctrl.sdc

# the post-cts hook reads the constraints again, when SDC_FILE is no longer set
export NIPTAC_SDC = $(NIPTAC_FLOW_DIR)/niptac_ctrl.sdc

# slow corner below the loop's 1.71 V at 125 C, fast corner above its 1.89 V at -40 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# A free site either side of every cell keeps the access points of neighbouring pins apart. At this
# utilisation it halves the pin access work and cuts the met1 shorts of the first routing pass.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NIPTAC_FLOW_DIR)/post_cts.tcl

# conb_1 keeps one site clear either side at every legalisation
export PRE_DETAIL_PLACE_TCL = $(NIPTAC_FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(NIPTAC_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(NIPTAC_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(NIPTAC_FLOW_DIR)/padding.tcl

# Detailed routing takes the access points that global routing found and left in the database,
# instead of searching them again; the other arguments are the stock ones. A diode that the
# antenna repair adds after routing has no access point then, and the route fails.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# slack of each corner for the flow bench
export POST_FINAL_REPORT_TCL = $(NIPTAC_FLOW_DIR)/corners.tcl

# ABC reads the period in ps; the SDC's 20 would be taken as 20 ps
export ABC_CLOCK_PERIOD_IN_PS = 20000
