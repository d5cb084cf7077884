# dsm_dec constraints, 5.12 MHz

set period 195.3125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port electrical
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# bitstream and overload flag from dsm_ctrl, launched on the falling edge
# dsm_dec takes them on the next falling edge, so hold is checked against the same edge.
set_input_delay -clock clk -clock_fall -max 10 [get_ports {bit_in ovl}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {bit_in ovl}]

# asynchronous controls
# rst_n and run are asynchronous to clk. run passes a two-stage synchroniser before it reaches
# the filter, and a late sample of rst_n's release changes nothing while run is low.
# A 20 ns bound keeps their paths short against the half period, and hold is not checked.
set_input_delay -clock clk 0 [get_ports {rst_n run}]
set_max_delay -ignore_clock_latency 20 -from [get_ports {rst_n run}]
set_false_path -hold -from [get_ports {rst_n run}]

# outputs, taken on the next rising edge
# The speech processor is assumed to sample pcm, pcm_valid and pcm_ovl on the rising edge, half a
# cycle after the falling-edge launch.
set_output_delay -clock clk -max 10 [get_ports {pcm[*] pcm_valid pcm_ovl}]
set_output_delay -clock clk -min 0 [get_ports {pcm[*] pcm_valid pcm_ovl}]
