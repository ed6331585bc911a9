export DESIGN_NAME = bd_sinc3
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/bd_sinc3.sv
export SDC_FILE      = $(DESIGN_DIR)/bd_sinc3.sdc

# the default frontend writes signed port declarations, which opensta cannot read
export SYNTH_HDL_FRONTEND = slang

# slowest and fastest views around 1.7 to 1.9 V and -40 to 85 C
lib_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES         = 2
