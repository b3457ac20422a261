# Sequencer in the stock flow, sky130hd

export DESIGN_NAME     = eismark_seq
export DESIGN_NICKNAME = eismark_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(EISMARK_ROOT)/rtl/eismark_seq.sv
export SDC_FILE      = $(EISMARK_ROOT)/flow/eismark_seq.sdc

# Corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Shared machine
export NUM_CORES = 2
