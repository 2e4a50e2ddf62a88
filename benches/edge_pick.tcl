#!/usr/bin/env tclsh
# prints edge_vns: of the rising and falling rates, the one farthest from the window centre

source [file join [file dirname [info script]] lib.tcl]

proc read_figure {text name} {
    set matches [regexp -all -inline -line "^\\s*${name}\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $matches] == 0} {
        error "no $name in the run log"
    }
    set value [lindex $matches end]
    if {![string is double -strict $value] || $value <= 0} {
        error "$name is not a positive number: $value"
    }
    return $value
}

if {[info script] eq $argv0} {
    set log [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) run.log]}]
    if {[catch {
        set channel [open $log]
        set text [read $channel]
        close $channel
        set rise [read_figure $text rise_vns]
        set fall [read_figure $text fall_vns]
    } message]} {
        puts stderr "edge_pick: $message"
        exit 1
    }
    puts [format "edge_vns = %.4f" [pick_edge $rise $fall]]
}
