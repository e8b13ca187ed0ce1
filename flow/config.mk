# seqr on sky130hd

export DESIGN_NAME = seqr
export DESIGN_NICKNAME = seqr
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/seqr.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair at both corners, with some margin on hold
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

export NUM_CORES = 2

# Report the slack of each corner after the final extraction
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
