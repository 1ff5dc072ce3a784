# basq_ctrl through the stock OpenROAD flow on sky130hd
export DESIGN_NAME = basq_ctrl
export DESIGN_NICKNAME = basq_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(BASQ_ROOT)/rtl/basq_clkgate.sv $(BASQ_ROOT)/rtl/basq_ctrl.sv
export VERILOG_DEFINES = -D BASQ_STDCELL
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BASQ_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# slow and cold at the low supply, fast and hot at the high one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1
