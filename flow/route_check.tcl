# signal nets with two or more pins and no wire, listed for the flow bench
set report [open $::env(REPORTS_DIR)/5_route_unrouted.rpt w]
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        puts $report "unrouted [$net getName]"
        incr unrouted
    }
}
puts $report "unrouted nets = $unrouted"
close $report
