# OpenROAD-flow-scripts configuration of the logic, read through flow/run.sh
export DESIGN_NAME     = myschop_logic
export DESIGN_NICKNAME = myschop_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(MYSCHOP_ROOT)/rtl/myschop_logic.sv \
                       $(MYSCHOP_ROOT)/rtl/chop_timing.sv \
                       $(MYSCHOP_ROOT)/rtl/sinc3.sv \
                       $(MYSCHOP_ROOT)/rtl/mux_select.sv
export SDC_FILE           = $(MYSCHOP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow at low supply and hot, fast at high supply and cold
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
