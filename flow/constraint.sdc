current_design dhacf_counter

set period 7.0
set port_budget [expr {0.3 * $period}]

# reference clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# port budgets
set_input_delay -max $port_budget -clock clk [get_ports {gate_cycles[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {gate_cycles[*]}]

set_output_delay -max $port_budget -clock clk [get_ports {count[*] count_valid}]
set_output_delay -min 0.0 -clock clk [get_ports {count[*] count_valid}]

# gate_cycles is a static setting that changes only while rst_n is held,
# so it keeps its setup bound through the reload subtractor and needs no
# hold delay cells
set_false_path -hold -from [get_ports {gate_cycles[*]}]

# beat and rst_n are asynchronous to clk. Each keeps a one-period bound to
# its first flops (the beat synchroniser, the reset synchroniser's clears)
# so that those stay near the port, and has no hold check.
set_input_delay 0.0 -clock clk [get_ports {beat rst_n}]
set_max_delay -ignore_clock_latency -from [get_ports {beat rst_n}] $period
set_false_path -hold -from [get_ports {beat rst_n}]
