export DESIGN_NAME = hko_wake
export PLATFORM = sky130hd

wake_flow := $(abspath $(dir $(DESIGN_CONFIG)))
wake_root := $(abspath $(wake_flow)/..)
wake_libs := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# sources
export VERILOG_FILES = $(wake_root)/rtl/hko_wake.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(wake_flow)/hko_wake.sdc

# SDC_FILE is unset by the time the constraints are read again, after the clock tree
export WAKE_SDC = $(SDC_FILE)

# corners
# The slowest and fastest views of the kit within 1.6 to 1.95 V and -40 to 105 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(wake_libs)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(wake_libs)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# The die is larger than the logic needs so that the platform's met4 and met5 straps, 27 um
# apart, cross the core.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.4

# timing repair after the clock tree
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(wake_flow)/post_cts.tcl
export POST_GLOBAL_ROUTE_TCL = $(wake_flow)/post_global_route.tcl

# tie cell padding
export PRE_DETAIL_PLACE_TCL = $(wake_flow)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(wake_flow)/tie_padding.tcl
export PRE_CTS_TCL = $(wake_flow)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(wake_flow)/tie_padding.tcl

# slack at each corner
export POST_FINAL_REPORT_TCL = $(wake_flow)/corner_slack.tcl
