# ctrl through the stock ORFS flow on sky130hd
flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/..)
cell_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(project_dir)/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/ctrl.sdc

# slow and fast corners, both repaired, each a little beyond the specification's supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(cell_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(cell_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.4

# timing repair after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export CTRL_SDC = $(SDC_FILE)

# padding for conb_1 before every legalisation
export PRE_DETAIL_PLACE_TCL = $(flow_dir)/padding.tcl
export PRE_CTS_TCL = $(flow_dir)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/padding.tcl
