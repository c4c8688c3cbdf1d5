# Skorvi conversion logic on sky130hd

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = skorvi_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(SKORVI_ROOT)/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SKORVI_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export SKORVI_SDC = $(SKORVI_ROOT)/flow/constraint.sdc

# Slow and fast Liberty corners
SKORVI_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKORVI_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKORVI_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Timing repair after the tree, against port budgets from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SKORVI_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
