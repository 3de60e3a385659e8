# Wilrot controller through ORFS, sky130hd
export WILROT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export DESIGN_NAME = wilrot_ctrl
export DESIGN_NICKNAME = wilrot_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(WILROT_ROOT)/rtl/wilrot_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(WILROT_ROOT)/flow/constraint.sdc
# SDC_FILE is unset after the tree: the repair reads it under this name
export WILROT_SDC = $(WILROT_ROOT)/flow/constraint.sdc

# slow and fast corners
SC_LIB = $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 31 pins on a small die
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.45

# hold repaired with 0.2 ns to spare: routing moves it after the repair
export HOLD_SLACK_MARGIN = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WILROT_ROOT)/flow/post_cts.tcl
