#!/usr/bin/env tclsh
# the project's own tests of its measurement scripts; ends with 'N passed, N failed'

set root [file normalize [file join [file dirname [info script]] ..]]
set cases $root/tests/cases
set passed 0
set failed 0
set misses {}

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}

# run a script as CI does; returns {exit-code stdout}
proc run_script {args} {
    set code [catch {exec tclsh {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} { set status 1 }
        return [list $status $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} { return $value }
    return ""
}

# edge selection
foreach {log expected} {edges_fast_fall.txt 2.2 edges_fast_rise.txt 2.2 edges_slow_rise.txt 0.9} {
    lassign [run_script $root/scripts/edge_pick.tcl $cases/$log] status output
    check "edge_pick $log" {$status == 0 && abs([figure $output edge_vns] - $expected) < 1e-6}
}
foreach log {edges_missing_fall.txt edges_garbled.txt no_such_file.txt} {
    lassign [run_script $root/scripts/edge_pick.tcl $cases/$log] status output
    check "edge_pick refuses $log" {$status != 0 && [figure $output edge_vns] eq ""}
}

# prbs reach on a first-order response with a known answer
source $root/scripts/prbs7.tcl
proc write_rc_case {folder tau bitrate tbits vio} {
    file mkdir $folder
    set bits [prbs7]
    set period [expr {1.0 / $bitrate}]
    set step [expr {$period / 200.0}]
    set wave [open $folder/prbs_wave.txt w]
    set load 0.0
    set t 0.0
    set end [expr {$tbits + 128 * $period}]
    while {$t <= $end} {
        set k [expr {int(floor(($t - $tbits) / $period))}]
        set dout [expr {($k >= 0 && $k < 127 && [lindex $bits $k]) ? 1.2 : 0.0}]
        puts $wave [format "%.6e %.6e %.6e %.6e" $t $dout $t $load]
        set target [expr {$dout > 0.6 ? $vio : 0.0}]
        set load [expr {$target + ($load - $target) * exp(-$step / $tau)}]
        set t [expr {$t + $step}]
    }
    close $wave
    set log [open $folder/run.log w]
    puts $log "bitrate_hz = $bitrate\ntbits_s = $tbits\nvio_v = $vio"
    close $log
}
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] espel_tests_[pid]]
foreach {tau label} {4e-9 tau4 8e-9 tau8} {
    write_rc_case $work/$label $tau 100e6 1e-6 3.3
    # a lone one after a long low run reaches 1 - exp(-T/tau) as its window closes
    set expected [expr {100.0 * (1.0 - exp(-10e-9 / $tau))}]
    lassign [run_script $root/scripts/prbs_reached.tcl $work/$label] status output
    set value [figure $output reached_pct]
    check "prbs_reached $label" {$status == 0 && $value ne "" && abs($value - $expected) < 1.0}
}
file mkdir $work/garbled
set wave [open $work/garbled/prbs_wave.txt w]; puts $wave "0 0 0 x"; close $wave
file copy $work/tau4/run.log $work/garbled/run.log
lassign [run_script $root/scripts/prbs_reached.tcl $work/garbled] status output
check "prbs_reached refuses a garbled wave" {$status != 0}
file mkdir $work/nolog
file copy $work/tau4/prbs_wave.txt $work/nolog/prbs_wave.txt
lassign [run_script $root/scripts/prbs_reached.tcl $work/nolog] status output
check "prbs_reached refuses a missing log" {$status != 0}
file delete -force $work

# order of codes between process corners
source $root/scripts/order_bench.tcl
set good {n,ss 5 n,tt 4 n,ff 3 n,sf 4 n,fs 3 p,ss 6 p,tt 4 p,ff 2 p,sf 3 p,fs 5}
check "order: ordered codes" {[violations $good] == 0}
check "order: ss equal to tt" {[violations [dict replace $good n,ss 4]] == 1}
check "order: ff above tt" {[violations [dict replace $good p,ff 5]] == 1}
check "order: sf and fs swapped on both sides" {[violations [dict replace $good n,sf 3 n,fs 4 p,sf 5 p,fs 3]] == 2}
check "order: missing corner fails" {[catch {violations [dict remove $good p,fs]}]}
check "order: garbled code fails" {[catch {violations [dict replace $good n,tt x]}]}
set header ".lib /m/cornerMOSlv.lib mos_tt\n.lib /m/cornerMOShv.lib mos_tt\n.lib /m/cornerRES.lib res_wcs"
set rewritten [header_for $header sf]
check "order: header names the process" {[regexp -all {mos_sf} $rewritten] == 2 && [string match *res_wcs* $rewritten]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
