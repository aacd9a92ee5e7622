# Sequencer constraints

set period 4000.0
set io_budget [expr {0.2 * $period}]

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs from the 1.8 V logic, launched on the rising edge
set inputs [list [get_ports rst_n] [get_ports en] [get_ports range_hi] [get_ports alarm_in]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -max $io_budget -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs

# Check every output against both edges, because the lines change at either edge and must settle within half a period.
set outputs [all_outputs]
set_load 0.01 $outputs
set_output_delay -max $io_budget -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_output_delay -max $io_budget -clock clk -clock_fall -add_delay $outputs
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay $outputs
