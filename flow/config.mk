export PLATFORM = asap7
export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl

export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE = $(DESIGN_DIR)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis maps to the slow library, and the later stages repair both corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slacks.tcl

# floorplan
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65
