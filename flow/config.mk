# ragtempsense control on sky130hd

export DESIGN_NAME = ragtempsense_control
export DESIGN_NICKNAME = ragtempsense_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/ragtempsense_control.sv
export SDC_FILE = $(DESIGN_DIR)/ragtempsense_control.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# The flow repairs only the corners it is given, so both extremes are listed.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair hold with 0.1 ns to spare
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# final figures for the flow bench
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_report.tcl
