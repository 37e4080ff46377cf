# Sequencer on sky130_fd_sc_hd, read by the stock ORFS Makefile from the project's root

export DESIGN_NAME = daerc_sequencer
export DESIGN_NICKNAME = daerc_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = rtl/daerc_sequencer.sv
export SDC_FILE = flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

export OR_SEED = 1
export NUM_CORES = 2
