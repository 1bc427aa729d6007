export DESIGN_NAME = hl_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(HL_ROOT)/rtl/hl_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HL_ROOT)/flow/hl_ctrl.sdc
export HL_SDC = $(HL_ROOT)/flow/hl_ctrl.sdc

# corners of each mode
# The slowest and fastest kit Liberty at each mode's supply range. At 1.95 V the 100 C view is faster
# than the -40 C one. The low-power mode's slow view is the kit's lowest supply, 1.28 V, above the
# mode's 1.2 V, and its fast view is the kit's lowest fast supply, 1.56 V, above the mode's 1.4 V.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
ifeq ($(FLOW_VARIANT),fast)
export HL_MODE = fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
else ifeq ($(FLOW_VARIANT),low_power)
export HL_MODE = low_power
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v56.lib
else
$(error FLOW_VARIANT must be fast or low_power)
endif

# floorplan
export DIE_AREA  = 0 0 55 55
export CORE_AREA = 5.52 5.44 49.68 49.0
export PLACE_DENSITY = 0.65

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# hooks
export SYNTH_CANONICALIZE_TCL = $(HL_ROOT)/flow/synth_attributes.tcl
export PRE_FLOORPLAN_TCL = $(HL_ROOT)/flow/keep.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(HL_ROOT)/flow/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(HL_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(HL_ROOT)/flow/pre_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(HL_ROOT)/flow/padding.tcl
export POST_GLOBAL_ROUTE_TCL = $(HL_ROOT)/flow/post_grt.tcl
export POST_FINAL_REPORT_TCL = $(HL_ROOT)/flow/corners.tcl
