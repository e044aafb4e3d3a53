export DESIGN_NAME = rcs_bist
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/rcs_bist.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# abc reads the period in ps, while the sdc is in ns
export ABC_CLOCK_PERIOD_IN_PS = 20000

# repair at both ends of the library, not at typical alone
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# 80 ports need the perimeter more than the cells need the core
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90
export TNS_END_PERCENT  = 100
