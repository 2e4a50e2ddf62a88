#!/usr/bin/env tclsh
# usage: tclsh flow/flow.tcl
# Places and routes build/synth/espel_ctrl.v with the stock OpenROAD flow of flow/config.mk and
# leaves the routed netlist, its parasitics and the flow report in build/flow.

set root [file dirname [file dirname [file normalize [info script]]]]

proc die {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} channel]} { die "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} { die "$name is not set" }
}
set netlist [file join $root build synth espel_ctrl.v]
if {![file exists $netlist]} { die "no $netlist (make logic builds it)" }

set out  [file join $root build flow]
set work [file join $out orfs]
foreach name {espel_ctrl.v espel_ctrl.spef flow.rpt cells.txt} {
    file delete [file join $out $name]
}
file delete -force $work
file mkdir $work

# stock flow up to its final report
set stage   [file join ihp-sg13g2 espel_ctrl base]
set results [file join $work results $stage]
set log     [file join $out flow.log]
set command [list make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
    [file join $work logs $stage 6_report.log]]
if {[catch {exec {*}$command >& $log}]} {
    set lines [split [string trimright [slurp $log]] \n]
    puts stderr [join [lrange $lines end-30 end] \n]
    die "the flow failed, see $log"
}

# second look at clk in the netlist that leaves the flow
set routed [file join $results espel_ctrl_routed.v]
set loads [regexp -all {\.\w+\s*\(\s*clk\s*\)} [slurp $routed]]
if {$loads != 1} { die "$loads cell pins on clk in $routed, where the clock gate must be its only load" }

file copy -force $routed [file join $out espel_ctrl.v]
file copy -force [file join $results 6_final.spef] [file join $out espel_ctrl.spef]
file copy -force [file join $work reports $stage espel_flow.rpt] [file join $out flow.rpt]

# cells before and after the flow
proc cell_counts {path} {
    set counts [dict create]
    foreach {whole cell} [regexp -all -inline -line {^\s*(sg13g2_\w+)\s+\S+\s*\(} [slurp $path]] {
        dict incr counts $cell
    }
    return $counts
}
set before [cell_counts $netlist]
set after  [cell_counts $routed]
set channel [open [file join $out cells.txt] w]
puts $channel "# written by flow/flow.tcl: cells of the synthesised and the routed espel_ctrl"
puts $channel [format "%-18s %11s %6s" cell synthesised routed]
set totals {0 0 0}
foreach cell [lsort [dict keys [dict merge $before $after]]] {
    set count_before [expr {[dict exists $before $cell] ? [dict get $before $cell] : 0}]
    set count_after  [expr {[dict exists $after $cell] ? [dict get $after $cell] : 0}]
    puts $channel [format "%-18s %11d %6d" $cell $count_before $count_after]
    lset totals 0 [expr {[lindex $totals 0] + $count_before}]
    lset totals 1 [expr {[lindex $totals 1] + $count_after}]
    if {[string match sg13g2_fill_* $cell]} {
        lset totals 2 [expr {[lindex $totals 2] + $count_after}]
    }
}
puts $channel [format "%-18s %11d %6d" total {*}[lrange $totals 0 1]]
close $channel

lassign $totals count_before count_after count_fill
puts "flow: $count_before cells synthesised, $count_after routed, of which $count_fill fill cells"
puts [string trim [slurp [file join $out flow.rpt]]]
