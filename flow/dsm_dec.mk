# dsm_dec on sky130hd, stock ORFS flow

export DESIGN_NAME = dsm_dec
export DESIGN_NICKNAME = dsm_dec
export PLATFORM = sky130hd

# the package first, and slang, which reads packages and their functions
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/dsm_dec_coefficients.sv $(DESIGN_DIR)/../rtl/dsm_dec.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/dsm_dec.sdc

# both library corners in one session
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6
