# dsm_ctrl on sky130hd, stock ORFS flow

export DESIGN_NAME = dsm_ctrl
export DESIGN_NICKNAME = dsm_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/dsm_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/dsm_ctrl.sdc

# both library corners in one session
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The block synthesises to 18 flip-flops. We give the core a fixed size, so that the power grid has
# stripes across it and the seven pins have room on the edge.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5
