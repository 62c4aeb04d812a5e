read_liberty $::env(CORNER_LIBERTY)
read_verilog $::env(ROUTED_NETLIST)
link_design dhacf_counter
read_spef $::env(ROUTED_SPEF)
read_sdc $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]

report_parasitic_annotation
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "timing done"
