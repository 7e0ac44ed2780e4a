export DESIGN_NAME = ss_control
export DESIGN_NICKNAME = ss_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(SOURCE_HOME)/rtl/ss_control.sv
export SDC_FILE = $(SOURCE_HOME)/flow/ss_control.sdc

# slow and fast corners of the digital supply
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# control lines, clock pin to settled, each corner (ns)
export CONTROL_BUDGET = slow 6.0 fast 2.0

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Both repairs aim 50 ps past zero to leave room for the difference between the flow's
# estimate after routing and the final extraction.
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

export POST_FINAL_REPORT_TCL = $(SOURCE_HOME)/flow/corner_slack.tcl
