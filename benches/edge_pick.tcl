#!/usr/bin/env tclsh
# prints edge_vns: of the rising and falling rates, the one farthest from the window centre

source [file join [file dirname [info script]] lib.tcl]

if {[info script] eq $argv0} {
    set log [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) run.log]}]
    if {[catch {
        set channel [open $log]
        set text [read $channel]
        close $channel
        set rise [read_figure $text rise_vns]
        set fall [read_figure $text fall_vns]
        foreach {name value} [list rise_vns $rise fall_vns $fall] {
            if {$value <= 0} {
                error "$name is not a positive number: $value"
            }
        }
    } message]} {
        puts stderr "edge_pick: $message"
        exit 1
    }
    puts [format "edge_vns = %.4f" [pick_edge $rise $fall]]
}
