export DESIGN_NAME = caber_control
export DESIGN_NICKNAME = caber_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/caber_control.sv
export VERILOG_TOP_PARAMS = COLUMNS 8
export SDC_FILE = $(FLOW_PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Eight columns at 35 % left 2700 violations after the router's first pass and took it 19 CPU-minutes;
# at 25 % it takes 13
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.45

# repair at both Liberty corners, with some hold margin
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3
