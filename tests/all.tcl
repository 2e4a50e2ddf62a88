#!/usr/bin/env tclsh
# own tests, then signoff run on each configuration; ends with 'N passed, N failed'

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0

proc stream {command} {
    set channel [open "|$command 2>@1" r]
    set last ""
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[string trim $line] ne ""} { set last $line }
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        set status [expr {[string is integer -strict $code] ? $code : 1}]
    }
    return [list $status $last]
}

lassign [stream "tclsh tests/run.tcl"] status last
if {[regexp {^(\d+) passed, (\d+) failed$} $last -> good bad]} {
    incr passed $good
    incr failed $bad
} else {
    puts "own tests gave no tally"
    incr failed
}
if {$status != 0 && $failed == 0} { incr failed }

set configs [lsort [glob -directory signoff *.toml]]
foreach config $configs {
    if {[string match *.limits.toml $config]} continue
    set start [clock seconds]
    lassign [stream "signoff run $config"] status last
    puts "signoff run $config: [expr {[clock seconds] - $start}] s, $last"
    if {$status == 0 && [regexp {^SIGNOFF (PASS|OPEN)} $last]} {
        incr passed
    } else {
        incr failed
    }
}

puts "\npending (signoff/pending):"
set channel [open signoff/pending]
puts [read $channel]
close $channel

if {[info exists env(ESPEL_CI_START)]} {
    puts "ci wall time: [expr {[clock seconds] - $env(ESPEL_CI_START)}] s"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
