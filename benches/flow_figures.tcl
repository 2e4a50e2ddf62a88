#!/usr/bin/env tclsh
# usage: tclsh benches/flow_figures.tcl REPORT ?NETLIST?
# Prints the worst setup and hold slack over the flow's corners and its count of violations, from
# the report that flow/report.tcl writes. A report older than NETLIST is refused.
#
# As the flow bench, this reads the report of the flow run that make all made before sign-off
# and does not run the flow again.

set corners {slow fast}
set counts {setup_violations hold_violations max_slew_violations max_capacitance_violations
            max_fanout_violations route_drc_violations antenna_violations clk_loads}

proc die {message} {
    puts stderr "flow_figures: $message"
    exit 1
}

proc is_number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: flow_figures.tcl REPORT ?NETLIST?"
    exit 1
}
lassign $argv report netlist

if {[catch {open $report r} channel]} { die "cannot read $report" }
set text [read $channel]
close $channel
if {$netlist ne ""} {
    if {![file exists $netlist]} { die "no $netlist" }
    if {[file mtime $report] < [file mtime $netlist]} { die "$report is older than $netlist" }
}

set values [dict create]
foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} { continue }
    if {[regexp {^(setup|hold)_slack_ns (\w+) (\S+)$} $line -> check corner value]} {
        if {$corner ni $corners || ![is_number $value]} { die "cannot read: $line" }
        set key $check,$corner
    } elseif {[regexp {^(\w+) (\S+)$} $line -> key value]} {
        if {$key ni $counts || ![string is digit -strict $value]} { die "cannot read: $line" }
    } else {
        die "cannot read: $line"
    }
    if {[dict exists $values $key]} { die "$key given twice in $report" }
    dict set values $key $value
}

foreach corner $corners {
    foreach check {setup hold} {
        if {![dict exists $values $check,$corner]} { die "no $check slack at the $corner corner in $report" }
    }
}
foreach key $counts {
    if {![dict exists $values $key]} { die "no $key in $report" }
}

# clk must load the clock gate alone, so any other count is a violation
set violations [expr {abs([scan [dict get $values clk_loads] %d] - 1)}]
foreach key [lrange $counts 0 end-1] {
    incr violations [scan [dict get $values $key] %d]
}

set worst {}
foreach check {setup hold} {
    dict set worst $check [tcl::mathfunc::min {*}[lmap corner $corners {dict get $values $check,$corner}]]
}
foreach corner $corners {
    puts [format "%s corner: setup slack %.4f ns, hold slack %.4f ns" $corner \
        [dict get $values setup,$corner] [dict get $values hold,$corner]]
}
puts [format "setup_slack_ns = %.4f" [dict get $worst setup]]
puts [format "hold_slack_ns = %.4f" [dict get $worst hold]]
puts "violations = $violations"
