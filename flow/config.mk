# Sequencer flow configuration

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

# Sources
export SEQUENCER_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SEQUENCER_FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export SKY130HD_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# Cores
export NUM_CORES = 3

# Reports
export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW_DIR)/corner_slack.tcl
