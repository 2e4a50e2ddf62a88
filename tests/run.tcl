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
set rewritten [header_for [string map {mos_tt mos_tt_mismatch} $header] ff]
check "order: mismatch header keeps its section" {[regexp -all {mos_ff_mismatch} $rewritten] == 2}

# accumulator samples at the strobes, on a recursion with a known crossing
source $root/scripts/share_count.tcl
proc write_accumulator_case {path start target ratio shares} {
    set channel [open $path w]
    for {set index 0} {$index <= 12000} {incr index} {
        set time [expr {$index * 0.1}]
        set count_enable [expr {$time >= 100.0 ? 1.2 : 0.0}]
        # share k moves the level 2 ns into its half period, which starts at 75 + 25 k ns, and its
        # strobe is high for 4 ns from 100 + 25 k ns
        set applied [expr {min($shares, max(0, int(floor(($time - 77.0) / 25.0))))}]
        set level $start
        for {set k 0} {$k < $applied} {incr k} {
            set level [expr {$target - ($target - $level) * $ratio}]
        }
        set phase [expr {fmod($time - 100.0, 25.0)}]
        set strobe [expr {$time >= 125.0 && $time < 100.0 + 25.0 * ($shares + 1) && $phase >= 0 && $phase < 4.0 ? 1.2 : 0.0}]
        puts $channel [format "%.6e %.6e %.6e %.6e %.6e %.6e" [expr {$time * 1e-9}] $count_enable [expr {$time * 1e-9}] $strobe [expr {$time * 1e-9}] $level]
    }
    close $channel
}
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] espel_shares_[pid]]
file mkdir $work
foreach {label ratio} {one_unit 0.969697 two_units 0.941176} {
    write_accumulator_case $work/$label.txt 0.43 0.77 $ratio 40
    set data [share_count::read_wrdata $work/$label.txt {cnt stb acc}]
    lassign [share_count::samples $data acc] start levels strobes
    set expected [expr {log((0.77 - 0.43) / (0.77 - 0.5465)) / log(1.0 / $ratio)}]
    set measured [share_count::crossing $start $levels 0.5465]
    check "share_count crossing $label" {abs($measured - $expected) < 0.05}
    check "share_count ratio $label" {abs([share_count::ratio $levels] - $ratio) < 1e-4}
    check "share_count start level $label" {abs($start - 0.43) < 1e-6}
}
check "share_count: never crossing fails" {[catch {share_count::crossing $start $levels 0.9}]}
set channel [open $work/garbled.txt w]; puts $channel "0 0 0 0 0 x\n1 1 1 1 1 1"; close $channel
check "share_count: garbled file fails" {[catch {share_count::read_wrdata $work/garbled.txt {cnt stb acc}}]}
set channel [open $work/short.txt w]; puts $channel "0 0 0 0"; close $channel
check "share_count: missing column fails" {[catch {share_count::read_wrdata $work/short.txt {cnt stb acc}}]}
check "share_count: missing file fails" {[catch {share_count::read_wrdata $work/none.txt {cnt stb acc}}]}
check "share_count: smallest gap, low first" {[share_count::smallest {a 0.8 b 1.9}] eq {a 0.8}}
check "share_count: smallest gap, low last" {[share_count::smallest {a 1.9 b 0.8}] eq {b 0.8}}
check "share_count: garbled gap fails" {[catch {share_count::smallest {a 1.9 b x}}]}
file delete -force $work

# the encoder tables in the logic are the fit's output on the committed counts and rates
lassign [run_script $root/scripts/encoder_fit.tcl] status output
set channel [open $root/rtl/espel_ctrl.sv]
set rtl [read $channel]
close $channel
foreach {side name} {n NCODE_STEPS p PCODE_STEPS} {
    set fitted ""
    regexp -line "^$side worst margin \\S+ %, thresholds (\[0-9 \]+)\$" $output -> fitted
    set written ""
    if {[regexp -line "$name = .(\[^;\]*).;" $rtl -> list]} {
        set written [string trim [string map {, "" 6'd ""} $list]]
    }
    check "encoder_fit: $name matches the fit" {$status == 0 && $fitted ne "" && $fitted eq $written}
}
# a pair that no table can order stops the fit
set work_fit [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] espel_fit_[pid]]
file mkdir $work_fit
set channel [open $work_fit/order.csv w]
puts $channel "sample,process,count_n,shares_n,count_p,shares_p"
foreach {process n p} {tt 12 12 ss 12 16 ff 10 10 sf 14 11 fs 11 14} {
    puts $channel "nominal,$process,$n,$n.0,$p,$p.0"
}
close $channel
lassign [run_script $root/scripts/encoder_fit.tcl -order $work_fit/order.csv] status output
check "encoder_fit: ss and tt on one count fails" {$status != 0 && [string match "*no table orders them*" $output]}
file delete -force $work_fit

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
