current_design sar_logic

# 3.2 MHz conversion clock
create_clock -name clk -period 312.5 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The analog cells sample the outputs through kit buffers, and the comparator's SR latch holds its
# decision across the rising edge, so half a cycle is budgeted outside on each side.
set_input_delay 150 -clock clk [get_ports {comp_p comp_n}]
set_output_delay 10 -clock clk [get_ports {sample reset_top drive dac_p[*] dac_n[*] code[*] valid}]
set_output_delay 10 -clock clk -clock_fall [get_ports strobe]

# pd is asynchronous and enters through the synchroniser
set_false_path -from [get_ports pd]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
