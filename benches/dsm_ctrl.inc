* Control logic dsm_ctrl in Icarus Verilog, joined to the bench through d_cosim

* clk, rst_n, en and the comparator's bit into the logic
* Both thresholds sit at vdd/2. A band between them would hand the logic an x on every edge,
* and a clock that passes 0, x, 1 is seen as two edges.
actrl_in [clk rst_n en bit] [clk_d rst_n_d en_d bit_d] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* make cosim builds the image from rtl/dsm_ctrl.sv, and signoff links it into each run folder in
* place of $ROOT/... A deck run outside signoff must give a lowercase path here, because plain
* ngspice neither expands $ROOT nor keeps the case of this string.
actrl [clk_d rst_n_d en_d bit_d] [rst_d bit_out_d ovl_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dsm_ctrl.vvp"] delay=1n

* rst, bit_out and ovl back to analog levels
actrl_out [rst_d bit_out_d ovl_d] [rst_drv bit_out ovl] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
rrst rst_drv rst 50
cbit_out bit_out 0 10f
covl ovl 0 10f
