# dsm_ctrl constraints, 5.12 MHz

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

# comparator bit, from the rising edge
# bit_in settles at most 40 ns after the rising clk edge and holds until the next rising edge.
set_input_delay -clock clk -max 40 [get_ports bit_in]
set_input_delay -clock clk -min 0 [get_ports bit_in]

# asynchronous controls
# rst_n and en are asynchronous to clk, and a late sample only moves the release by one cycle.
# A 20 ns bound keeps their paths short against the half period, and hold is not checked.
# The zero input delay only gives them a clock, so that every input is constrained.
set_input_delay -clock clk 0 [get_ports {rst_n en}]
set_max_delay -ignore_clock_latency 20 -from [get_ports {rst_n en}]
set_false_path -hold -from [get_ports {rst_n en}]

# outputs, taken on the next rising edge
# The clock generator retimes rst on the rising edge, and the receivers of bit_out and ovl are
# assumed to sample on the rising edge as well, half a cycle after the falling-edge launch.
set_output_delay -clock clk -max 10 [get_ports {rst bit_out ovl}]
set_output_delay -clock clk -min 0 [get_ports {rst bit_out ovl}]
