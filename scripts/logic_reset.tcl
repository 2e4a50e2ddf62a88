#!/usr/bin/env tclsh
# Compiles and runs the espel_ctrl reset test in Icarus and prints its unknown-output figure.

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work

proc run {what args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts stderr $output
        puts stderr "reset test: $what failed"
        exit 1
    }
    return $output
}

set image [file join $work tb_reset.vvp]
run compile iverilog -g2012 -o $image \
    [file join $root rtl espel_ctrl.sv] [file join $root verif tb_reset.sv]
set log [run simulation vvp -n $image]

set channel [open [file join $work tb_reset.log] w]
puts $channel $log
close $channel

foreach line [split $log \n] {
    if {[string match "unknown at*" $line] || [string match "*never raised*" $line]} {
        puts stderr $line
    }
}

set figures [regexp -all -inline -line {^unknown_outputs = [0-9]+$} $log]
if {[llength $figures] != 1} {
    puts stderr "reset test: no single unknown_outputs line in the simulation log"
    exit 1
}
puts [lindex $figures 0]
