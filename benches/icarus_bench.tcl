#!/usr/bin/env tclsh
# usage: tclsh benches/icarus_bench.tcl TESTBENCH FIGURE
# Compiles espel_ctrl and the real-number model with verif/TESTBENCH.sv in Icarus, runs it with the
# plusargs of verif/TESTBENCH.plusargs when that file exists, and prints its one FIGURE line.

if {[llength $argv] != 2} {
    puts stderr "usage: icarus_bench.tcl TESTBENCH FIGURE"
    exit 1
}
lassign $argv bench figure

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work

proc run {what args} {
    global bench
    if {[catch {exec {*}$args 2>@1} output]} {
        puts stderr $output
        puts stderr "$bench: $what failed"
        exit 1
    }
    return $output
}

# one plusarg a line, blank lines and # comments aside
set plusargs {}
set argfile [file join $root verif $bench.plusargs]
if {[file exists $argfile]} {
    set channel [open $argfile r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^\+[A-Za-z_][A-Za-z0-9_]*=\S+$} $line]} {
            close $channel
            puts stderr "$bench: $argfile line $number is not a plusarg: $line"
            exit 1
        }
        lappend plusargs $line
    }
    close $channel
}

set image [file join $work $bench.vvp]
run compile iverilog -g2012 -s $bench -o $image \
    [file join $root rtl espel_ctrl.sv] [file join $root model espel_model.sv] \
    [file join $root verif $bench.sv]
set log [run simulation vvp -n $image {*}$plusargs]

set channel [open [file join $work $bench.log] w]
puts $channel $log
close $channel

foreach line [split $log \n] {
    if {[string match "FAIL*" $line] || [string match "unknown at*" $line] || [string match "*never raised*" $line]} {
        puts stderr $line
    }
}

set figures [regexp -all -inline -line "^$figure = \[0-9\]+\$" $log]
if {[llength $figures] != 1} {
    puts stderr "$bench: no single $figure line in the simulation log"
    exit 1
}
puts [lindex $figures 0]
