current_design cal_fsm

# CLOCK
set period 500.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 1.0 [get_clocks clk]
set_clock_transition 2.0 [get_clocks clk]

# ANALOG INTERFACE
# The comparator's latch holds q for the whole cycle, and every output settles
# analog nodes over at least half a period.
set_input_delay [expr 0.2 * $period] -clock clk [get_ports {q rst_n}]
set_output_delay [expr 0.2 * $period] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05
