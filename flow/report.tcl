# checks of the routed espel_ctrl, its report for benches/flow_figures.tcl and its netlist
package require json

proc fail {message} {
  error "espel flow: $message"
}

set block [ord::get_db_block]

# clk loads the clock gate alone
set loads {}
foreach term [[$block findNet clk] getITerms] {
  set instance [$term getInst]
  lappend loads "[$instance getName] ([[$instance getMaster] getName])"
}
if {[llength $loads] != 1 || ![string match "clock_gate *" [lindex $loads 0]]} {
  fail "clk loads [join $loads {, }], where the clock gate must be its only load"
}

# worst slack at each corner
set lines {}
foreach corner $::env(CORNERS) {
  foreach {name delay} {setup_slack_ns max hold_slack_ns min} {
    set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack]
    if {[llength $ends] == 0} {
      fail "no $delay path at the $corner corner"
    }
    set slack [sta::format_time [[lindex $ends 0] slack] 6]
    lappend lines [format "%s %s %.4f" $name $corner $slack]
  }
}

# violations
lappend lines "setup_violations [sta::endpoint_violation_count max]"
lappend lines "hold_violations [sta::endpoint_violation_count min]"
lappend lines "max_slew_violations [sta::max_slew_violation_count]"
lappend lines "max_capacitance_violations [sta::max_capacitance_violation_count]"
lappend lines "max_fanout_violations [sta::max_fanout_violation_count]"

set metrics_file [file join $::env(LOG_DIR) 5_2_route.json]
if {[catch {open $metrics_file} channel]} {
  fail "cannot read $metrics_file"
}
set metrics [json::json2dict [read $channel]]
close $channel
if {![dict exists $metrics detailedroute__route__drc_errors]} {
  fail "$metrics_file gives no detailed-route DRC count"
}
lappend lines "route_drc_violations [dict get $metrics detailedroute__route__drc_errors]"
lappend lines "antenna_violations [check_antennas]"
lappend lines "clk_loads [llength $loads]"

set channel [open [file join $::env(REPORTS_DIR) espel_flow.rpt] w]
puts $channel "# written by flow/report.tcl in the OpenROAD flow that flow/flow.tcl runs"
puts $channel [join $lines \n]
close $channel

# netlist with every cell the flow placed, fill cells included
write_verilog [file join $::env(RESULTS_DIR) espel_ctrl_routed.v]
