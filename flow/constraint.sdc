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

# LOADS AND DRIVERS OF THE TOP CELL
# The power benches read this file too. Every output, code and valid included, drives one kit buf_2:
# its input A at the largest corner's 1.9 fF, and 20 um of wire at 0.1 fF/um.
set buf2_a_pin 0.0019
set output_wire 0.0020
set_load [expr {$buf2_a_pin + $output_wire}] [all_outputs]

# clk and pd come through kit buf_2 cells from 1 ns source edges, 0.6 ns from 20 to 80 %
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    -input_transition_rise 0.6 -input_transition_fall 0.6 [get_ports {clk pd}]

# comp_p and comp_n come from kit inv_1 cells behind the comparator's output inverters, whose 20 to 80 %
# edges are 50 to 110 ps from fast to slow in ngspice
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y \
    -input_transition_rise 0.15 -input_transition_fall 0.15 [get_ports {comp_p comp_n}]
