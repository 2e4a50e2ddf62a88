#!/usr/bin/env tclsh
# Compiles and runs the espel_ctrl testbench in Icarus and prints its failures figure.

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
        puts stderr "logic bench: $what failed"
        exit 1
    }
    return $output
}

set image [file join $work tb_espel_ctrl.vvp]
run compile iverilog -g2012 -o $image \
    [file join $root rtl espel_ctrl.sv] [file join $root verif tb_espel_ctrl.sv]
set log [run simulation vvp -n $image]

set channel [open [file join $work tb_espel_ctrl.log] w]
puts $channel $log
close $channel

foreach line [split $log \n] {
    if {[string match "FAIL*" $line]} {
        puts stderr $line
    }
}

set figures [regexp -all -inline -line {^failures = [0-9]+$} $log]
if {[llength $figures] != 1} {
    puts stderr "logic bench: no single failures line in the simulation log"
    exit 1
}
puts [lindex $figures 0]
