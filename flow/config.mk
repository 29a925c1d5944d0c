export DESIGN_NAME = olpf_ctrl
export DESIGN_NICKNAME = olpf_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(OLPF_ROOT)/rtl/olpf_ctrl.sv
export SDC_FILE = $(OLPF_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# About 180 cells, 45 of them flops. The die is set so that two met4 and two met5 straps of
# the grid cross the core, and the core is about two thirds full.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.5

# CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
