export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(MENKAP_ROOT)/rtl/sar_logic.sv
export VERILOG_INCLUDE_DIRS = $(MENKAP_ROOT)/rtl
export VERILOG_DEFINES = -D SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MENKAP_ROOT)/flow/constraint.sdc
export SYNTH_ARGS = -noabc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
export HOLD_SLACK_MARGIN = 0.1

# Both timing corners, each repaired in the flow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
