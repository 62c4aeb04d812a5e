read_liberty $::env(TYPICAL_LIBERTY)
read_verilog $::env(ROUTED_NETLIST)
link_design dhacf_counter
read_spef $::env(ROUTED_SPEF)

# reference at typical
create_clock -name clk -period [expr {1000.0 / 56.1}] [get_ports clk]
set_propagated_clock [all_clocks]

read_vcd -scope power_workload/dut $::env(WORKLOAD_VCD)
report_activity_annotation
report_power -digits 4
puts "power done"
