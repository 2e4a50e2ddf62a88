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
    lassign [run_script $root/benches/edge_pick.tcl $cases/$log] status output
    check "edge_pick $log" {$status == 0 && abs([figure $output edge_vns] - $expected) < 1e-6}
}
foreach log {edges_missing_fall.txt edges_garbled.txt no_such_file.txt} {
    lassign [run_script $root/benches/edge_pick.tcl $cases/$log] status output
    check "edge_pick refuses $log" {$status != 0 && [figure $output edge_vns] eq ""}
}

# summary of the top bench at typical
set expected [join {
    "  counts  N 12 shares, P 13 shares"
    "  codes   Ncode 2, Pcode 3"
    "  READY   0.701 us after PD falls"
    "  edges   rise 1.559 V/ns, fall 1.382 V/ns"
} \n]
lassign [run_script $root/benches/top_summary.tcl $cases/top_typical.log] status output
check "top_summary top_typical.log" {$status == 0 && [join [lrange [split $output \n] 1 end] \n] eq $expected}
foreach {log message} {
    top_typical_missing.log "no fall_vns in the log"
    top_typical_garbled.log "ready_us is not a number: nan"
    no_such_file.log "no log"
} {
    lassign [run_script $root/benches/top_summary.tcl $cases/$log] status output
    check "top_summary refuses $log" {$status != 0 && [string match "top_summary: $message*" $output]}
}
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] espel_summary_[pid]]
file mkdir $work
set channel [open $cases/top_typical.log]
set text [read $channel]
close $channel
foreach {label changed message} [list \
    twice "$text$text" "count_n is printed 2 times" \
    code [string map {"ncode = 2.000000e+00" "ncode = 9.000000e+00"} $text] "ncode is not 0 to 7" \
    fraction [string map {"count_p = 1.300000e+01" "count_p = 1.250000e+01"} $text] "count_p is not a whole number"] {
    set channel [open $work/$label.log w]
    puts -nonewline $channel $changed
    close $channel
    lassign [run_script $root/benches/top_summary.tcl $work/$label.log] status output
    check "top_summary refuses a log, $label" {$status != 0 && [string match "top_summary: $message*" $output]}
}
file delete -force $work

# prbs reach on a first-order response with a known answer
source $root/benches/prbs7.tcl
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
    lassign [run_script $root/benches/prbs_reached.tcl $work/$label] status output
    set value [figure $output reached_pct]
    check "prbs_reached $label" {$status == 0 && $value ne "" && abs($value - $expected) < 1.0}
}
file mkdir $work/garbled
set wave [open $work/garbled/prbs_wave.txt w]; puts $wave "0 0 0 x"; close $wave
file copy $work/tau4/run.log $work/garbled/run.log
lassign [run_script $root/benches/prbs_reached.tcl $work/garbled] status output
check "prbs_reached refuses a garbled wave" {$status != 0}
file mkdir $work/nolog
file copy $work/tau4/prbs_wave.txt $work/nolog/prbs_wave.txt
lassign [run_script $root/benches/prbs_reached.tcl $work/nolog] status output
check "prbs_reached refuses a missing log" {$status != 0}
file delete -force $work

# order of codes between process corners
source $root/benches/order_bench.tcl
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
source $root/benches/share_count.tcl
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
lassign [run_script $root/sweeps/encoder_fit.tcl] status output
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
lassign [run_script $root/sweeps/encoder_fit.tcl -order $work_fit/order.csv] status output
check "encoder_fit: ss and tt on one count fails" {$status != 0 && [string match "*no table orders them*" $output]}
file delete -force $work_fit

# datasheet plots: counts from a stack output, sensitivities, csv reading and the eye fold
source $root/plots/vth_shift.tcl
source $root/plots/plot_eye.tcl
check "vth_shift: count of a known recursion" {[predicted_count 0.8 0.43 0.9697 0.5465] == 13}
check "vth_shift: fractional count of a known recursion" {abs([predicted_shares 0.8 0.43 0.9697 0.5465] - 12.290) < 0.002}
check "vth_shift: a higher stack output counts fewer shares" {[predicted_shares 0.81 0.43 0.9697 0.5465] < [predicted_shares 0.8 0.43 0.9697 0.5465]}
check "vth_shift: two-unit steps halve the count" {abs(2.0 * [predicted_shares 0.8 0.43 [expr {0.9697 ** 2}] 0.5465] - [predicted_shares 0.8 0.43 0.9697 0.5465]) < 1e-9}
check "vth_shift: output below the trip fails" {[catch {predicted_count 0.54 0.43 0.9697 0.5465}]}
check "vth_shift: ratio above one fails" {[catch {predicted_shares 0.8 0.43 1.03 0.5465}]}
check "vth_shift: garbled constant fails" {[catch {predicted_count 0.8 x 0.9697 0.5465}]}
check "vth_shift: rising slope" {abs([least_squares_slope {0 10 20} {1 3 5}] - 0.2) < 1e-12}
check "vth_shift: falling slope" {abs([least_squares_slope {20 10 0} {1 3 5}] + 0.2) < 1e-12}
check "vth_shift: one point fails" {[catch {least_squares_slope {0} {1}}]}

set channel [open $cases/vth_shift_log.txt]
set points [read_shift_lines [read $channel]]
close $channel
check "vth_shift: every shift read" {[dict size $points] == 11 && [lindex [dict get $points -20] 0] == 0.812}
foreach case {vth_shift_nan.txt vth_shift_missing.txt} {
    set channel [open $cases/$case]
    set text [read $channel]
    close $channel
    check "vth_shift: $case fails" {[catch {read_shift_lines $text}]}
}

set counts [plot::read_csv $cases/counts_known.csv]
check "plot: tt constants" {[tt_constants $counts n] eq {0.4300 0.96970 0.5465}}
set shift_rows {}
dict for {shift values} $points {
    lappend shift_rows [dict create shift_mv $shift \
        shares_n [predicted_shares [lindex $values 0] 0.43 0.9697 0.5465] \
        shares_p [predicted_shares [lindex $values 1] 0.43 0.9697 0.5465]]
}
set result [sensitivities $shift_rows $counts]
check "vth_shift: threshold sensitivity, nmos" {abs([dict get $result vth n] - 0.2440) < 0.001}
check "vth_shift: threshold sensitivity, pmos" {abs([dict get $result vth p] - 0.2171) < 0.001}
check "vth_shift: temperature sensitivity" {abs([dict get $result temperature n] - 0.3) < 1e-9 && abs([dict get $result temperature p] - 0.2) < 1e-9}
check "vth_shift: vddio sensitivity" {abs([dict get $result vddio n] + 1.0) < 1e-9 && abs([dict get $result vddio p] + 1.05) < 1e-9}
check "plot: garbled csv fails" {[catch {plot::read_csv $cases/counts_garbled.csv}]}
check "plot: unlabelled csv fails" {[catch {plot::read_csv $cases/counts_unlabelled.csv}]}
check "plot: missing csv fails" {[catch {plot::read_csv $cases/no_such.csv}]}
check "plot: missing tt row fails" {[catch {tt_constants [plot::read_csv $cases/counts_no_tt.csv] n}]}
check "plot: missing column fails" {[catch {plot::number [dict create a 1] b}]}
check "plot: garbled number fails" {[catch {plot::number [dict create a nan] a}]}

# crossings at 0 and 1 unit intervals, a break where the window wraps
set folded [fold {0 5e-9 10e-9 17e-9 20e-9} {0 1 2 3 4} 1e8 0 0]
check "plot_eye: fold" {[string map {\n |} [string trim $folded]] eq "0.0000 0.0000|0.5000 1.0000|1.0000 2.0000||-0.3000 3.0000|0.0000 4.0000"}
check "plot_eye: first one bit moves the phase" {[lindex [split [fold {0} {1} 1e8 0 6] \n] 0] eq "0.0000 1.0000"}
check "plot_eye: no sample inside the sequence fails" {[catch {fold {0 1e-9} {0 0} 1e8 1e-3 0}]}

# model bench: block-bench logs, the core's accumulator, and the model on known parameters
source $root/benches/model_bench.tcl
set work_model [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] espel_model_[pid]]
file mkdir $work_model

check "model_bench: spice value" {[spice_value 2.1n] == 2.1e-9 && [spice_value 3meg] == 3e6 && [spice_value 0.5] == 0.5}
check "model_bench: garbled spice value fails" {[catch {spice_value 2.1x}]}
check "model_bench: driver deck's dout edges" {[driver_timing [slurp $root/benches/driver.sp]] eq {2.05e-9 2.005e-8}}
check "model_bench: driver deck without its dout source fails" {[catch {driver_timing "vdout dout_s 0 1.2"}]}
check "model_bench: median" {[median {3 1 2}] == 2 && [median {4 1 3 2}] == 2.5}
check "model_bench: edge error" {abs([edge_error {rise_vns 1.5 fall_vns 1.4} {rise_vns 1.52 fall_vns 1.34}] - 100.0 * 0.06 / 1.34) < 1e-9}
check "model_bench: plain count" {[plain_count 0.8 0.43 0.9697 0.5465] == 13}
check "model_bench: logic sources from mk/logic.mk" {[lsearch [logic_sources] */rtl/espel_ctrl.sv] >= 0}

set timing [driver_timing [slurp $root/benches/driver.sp]]
set driver_case [driver_figures [slurp $cases/model_driver.log] $timing]
check "model_bench: driver rates" {abs([dict get $driver_case rise_vns] - 1.5) < 1e-9 && abs([dict get $driver_case fall_vns] - 1.4) < 1e-9}
check "model_bench: driver delays" {abs([dict get $driver_case rise_ns] - 1.95) < 1e-6 && abs([dict get $driver_case fall_ns] - 1.95) < 1e-6}
foreach case {model_driver_nan.log model_driver_missing.log} {
    check "model_bench: $case fails" {[catch {driver_figures [slurp $cases/$case] $timing}]}
}

set whole [run_figures [slurp $cases/model_whole.log]]
check "model_bench: whole-circuit figures" {[dict get $whole count_n] == 12 && [dict get $whole pcode] == 3 && [dict get $whole fall_vns] == 1.4}
check "model_bench: whole-circuit log without an edge fails" {[catch {run_figures [slurp $cases/model_whole_missing.log]}]}
check "model_bench: code out of range fails" {[catch {run_figures [string map {"ncode = 2" "ncode = 9"} [slurp $cases/model_whole.log]]}]}

# receiver: its deck's triangle, the runs at each code pair, the model's table and the thresholds
check "model_bench: receiver deck's triangle" {abs([rx_ramp_ns [slurp $root/benches/rx.sp]] - 300) < 1e-9}
check "model_bench: receiver deck without its triangle fails" {[catch {rx_ramp_ns "vsrc src 0 pwl(0 0 100n 0 400n {vddio} 600n 0 )"}]}
set rx_case [rx_figures [slurp $cases/model_rx.log]]
check "model_bench: receiver figures" {[dict get $rx_case vt_rise_frac] == 0.6 && [dict get $rx_case vt_fall_frac] == 0.4
    && [dict get $rx_case delay_rise_ns] == 1.2 && [dict get $rx_case delay_fall_ns] == 0.9}
check "model_bench: model_rx_missing.log fails" {[catch {rx_figures [slurp $cases/model_rx_missing.log]}]}
check "model_bench: receiver threshold outside 0 to 1 fails" {[catch {rx_figures [string map {"vt_rise_frac = 6" "vt_rise_frac = -6"} [slurp $cases/model_rx.log]]}]}
set rx_runs [dict create "0 3" $rx_case "4 3" [dict merge $rx_case {vt_rise_frac 0.57 delay_fall_ns 0.6}]]
set rx_case_table [rx_table {0 3 4 3} $rx_runs 300.0]
check "model_bench: receiver table" {[dict get $rx_case_table rx_points] == 2
    && abs([dict get $rx_case_table rx_ratio_0] - 4.0 / 11.0) < 1e-12 && abs([dict get $rx_case_table rx_ratio_1] - 8.0 / 11.0) < 1e-12
    && abs([dict get $rx_case_table rx_rise_0] - 0.596) < 1e-12 && abs([dict get $rx_case_table rx_rise_1] - 0.566) < 1e-12
    && abs([dict get $rx_case_table rx_fall_0] - 0.403) < 1e-12 && abs([dict get $rx_case_table rx_fall_1] - 0.402) < 1e-12
    && [dict get $rx_case_table rx_fall_ns_1] == 0.6}
check "model_bench: receiver pairs out of order fail" {[catch {rx_table {4 3 0 3} $rx_runs 300.0}]}
set rx_whole [rx_thresholds [slurp $cases/model_whole.log]]
check "model_bench: whole-circuit thresholds" {[dict get $rx_whole rx_vt_rise_frac] == 0.6 && [dict get $rx_whole rx_vt_fall_frac] == 0.4}
set rx_missed [rx_thresholds [string map {"rx_vt_rise_frac = 6.0000000000e-01" "rx_vt_rise_frac = -3.0303030303e-01"} [slurp $cases/model_whole.log]]]
check "model_bench: a missed threshold is an error of more than 0.9" {[rx_error $rx_missed $rx_whole] > 0.9}
check "model_bench: threshold error" {abs([rx_error {rx_vt_rise_frac 0.61 rx_vt_fall_frac 0.38} $rx_whole] - 0.02) < 1e-12}
check "model_bench: whole-circuit log without thresholds fails" {[catch {rx_thresholds [slurp $cases/model_whole_missing.log]}]}

# accumulator of a known recursion: each sampling capacitor leads to its own level, share k lands
# 2 ns into its half period (75 + 25 k ns), and its strobe is high for 4 ns from 100 + 25 k ns
proc write_core_case {path start vs offsets ratio shares} {
    set levels [list $start]
    for {set k 0} {$k < $shares} {incr k} {
        set target [expr {$vs + [lindex $offsets [expr {$k % 2}]]}]
        lappend levels [expr {$target - ($target - [lindex $levels end]) * $ratio}]
    }
    set channel [open $path w]
    for {set index 0} {$index <= 12000} {incr index} {
        set time [expr {$index * 0.1}]
        set enable [expr {$time >= 100.0 ? 1.2 : 0.0}]
        set level [lindex $levels [expr {min($shares, max(0, int(floor(($time - 77.0) / 25.0))))}]]
        set phase [expr {fmod($time - 100.0, 25.0)}]
        set strobe [expr {$time >= 125.0 && $time < 100.0 + 25.0 * ($shares + 1) && $phase >= 0 && $phase < 4.0 ? 1.2 : 0.0}]
        set t [format %.6e [expr {$time * 1e-9}]]
        puts $channel "$t $enable $t $strobe $t $level $t $level $t 0.55 $t 0.55"
    }
    close $channel
    return [lrange $levels 1 end]
}
set levels [write_core_case $work_model/equal.txt 0.43 0.76 {0.02 0.02} 0.969697 30]
set core_case [core_parameters "counts 12 12" $work_model/equal.txt 0.76 0.76]
check "model_bench: core ratio" {abs([dict get $core_case ratio_n] - 0.969697) < 1e-5}
check "model_bench: core start level" {abs([dict get $core_case v0_p] - 0.43) < 1e-9}
check "model_bench: core capacitor levels" {abs([dict get $core_case offset_a_n] - 0.02) < 1e-4 && abs([dict get $core_case offset_b_p] - 0.02) < 1e-4}
check "model_bench: core trip between the levels around the count" {abs([dict get $core_case trip_n] - ([lindex $levels 10] + [lindex $levels 11]) / 2.0) < 1e-9}
set levels [write_core_case $work_model/apart.txt 0.43 0.76 {0.05 -0.02} 0.969697 30]
set core_case [core_parameters "counts 14 13" $work_model/apart.txt 0.76 0.76]
check "model_bench: core levels apart, recursion within a quarter step" {[dict get $core_case fit_mv_n] < 0.25 * [dict get $core_case step_mv_n] && [dict get $core_case fit_mv_p] < 0.25 * [dict get $core_case step_mv_p]}
check "model_bench: core run without counts fails" {[catch {core_parameters "codes 2 3 1e-6" $work_model/equal.txt 0.76 0.76}]}
check "model_bench: count of one share fails" {[catch {core_parameters "counts 1 12" $work_model/equal.txt 0.76 0.76}]}
check "model_bench: count past the strobes fails" {[catch {core_parameters "counts 31 12" $work_model/equal.txt 0.76 0.76}]}

# the model on known parameters: equal capacitor levels, so the count is the plain recursion's,
# and the code is the RTL table's for that count
set known [dict create vddio 3.3 vref 0.55 {*}$timeline]
foreach side {n p} vs {0.76 0.70} {
    dict set known vs_$side $vs
    dict set known ratio_$side 0.969697
    dict set known v0_$side 0.43
    dict set known trip_$side 0.545
    dict set known offset_a_$side 0.01
    dict set known offset_b_$side 0.01
}
for {set code 0} {$code < 8} {incr code} {
    dict set known rise_vns_$code [expr {0.9 + 0.2 * $code}]
    dict set known fall_vns_$code [expr {0.95 + 0.2 * $code}]
    dict set known rise_ns_$code 4.0
    dict set known fall_ns_$code 4.5
}
# receiver thresholds linear in the unit ratio, so the interpolation is exact at any code pair
set receiver_known [dict create rx_points 3]
foreach index {0 1 2} ratio {0.3 0.6 1.2} {
    dict set receiver_known rx_ratio_$index $ratio
    dict set receiver_known rx_rise_$index [expr {0.7 - 0.2 * $ratio}]
    dict set receiver_known rx_fall_$index [expr {0.35 + 0.05 * $ratio}]
    dict set receiver_known rx_rise_ns_$index 1.5
    dict set receiver_known rx_fall_ns_$index 3.0
}
set known [dict merge $known $receiver_known]
set image [compile_model $work_model/model]
set log [run_model $image $work_model/model $known]
set result [dict merge [run_figures $log] [rx_thresholds $log]]
set rtl [slurp $root/rtl/espel_ctrl.sv]
foreach side {n p} vs {0.76 0.70} name {NCODE_STEPS PCODE_STEPS} {
    set expected [plain_count [expr {$vs + 0.01}] 0.43 0.969697 0.545]
    regexp "$name = .(\[^;\]*).;" $rtl -> steps
    set code 0
    foreach step [string map {, "" 6'd ""} $steps] {
        if {$expected + 1 > $step} { incr code }
    }
    check "model: count on side $side" {[dict get $result count_$side] == $expected}
    check "model: code on side $side" {[dict get $result ${side}code] == $code}
}
check "model: rising rate of its code" {abs([dict get $result rise_vns] - (0.9 + 0.2 * [dict get $result pcode])) < 0.002}
check "model: falling rate of its code" {abs([dict get $result fall_vns] - (0.95 + 0.2 * [dict get $result ncode])) < 0.002}
check "model: a missing parameter fails" {[catch {run_model $image $work_model/model [dict remove $known trip_p]}]}

# the model's thresholds on the timeline's triangle: the table's at its codes, plus the ramp's
# travel over the delay
set ratio [expr {(4.0 + [dict get $result ncode]) / (8.0 + [dict get $result pcode])}]
set ramp [expr {[dict get $timeline rx_peak_ns] - [dict get $timeline rx_start_ns]}]
check "model: rising threshold at its codes" {abs([dict get $result rx_vt_rise_frac] - (0.7 - 0.2 * $ratio + 1.5 / $ramp)) < 1e-4}
check "model: falling threshold at its codes" {abs([dict get $result rx_vt_fall_frac] - (0.35 + 0.05 * $ratio - 3.0 / $ramp)) < 1e-4}
check "model: a missing receiver point fails" {[catch {run_model $image $work_model/model [dict remove $known rx_fall_2]}]}
check "model: receiver ratios out of order fail" {[catch {run_model $image $work_model/model [dict merge $known {rx_ratio_1 1.5}]}]}
set never [dict merge $known {rx_rise_0 1.2 rx_rise_1 1.2 rx_rise_2 1.2}]
set missed [rx_thresholds [run_model $image $work_model/model $never]]
check "model: a receiver that never switches gives negative thresholds" {[dict get $missed rx_vt_rise_frac] < 0 && [dict get $missed rx_vt_fall_frac] < 0}
file delete -force $work_model

# flow report and the wire load of the routed netlist
foreach {case setup hold violations} {flow_report.rpt 21.5 -0.04 3 flow_report_clk.rpt 18.25 0.5 1} {
    lassign [run_script $root/benches/flow_figures.tcl $cases/$case] status output
    check "flow_figures $case" {$status == 0 && [figure $output setup_slack_ns] == $setup
        && [figure $output hold_slack_ns] == $hold && [figure $output violations] == $violations}
}
foreach case {flow_report_garbled.rpt flow_report_no_fast.rpt no_such_file.rpt} {
    lassign [run_script $root/benches/flow_figures.tcl $cases/$case] status output
    check "flow_figures refuses $case" {$status != 0 && ![string match "*violations =*" $output]}
}
set work_flow [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] espel_flow_[pid]]
file mkdir $work_flow
set channel [open $work_flow/newer.v w]; puts $channel "module espel_ctrl; endmodule"; close $channel
file mtime $work_flow/newer.v [expr {[file mtime $cases/flow_report.rpt] + 10}]
lassign [run_script $root/benches/flow_figures.tcl $cases/flow_report.rpt $work_flow/newer.v] status output
check "flow_figures refuses a report older than its netlist" {$status != 0 && ![string match "*violations =*" $output]}

lassign [run_script $root/flow/gates2spice.tcl -spef $cases/flow_wire.spef -wire clk \
    $cases/flow_netlist.v $work_flow/wire.spice] status output
set spice ""
if {$status == 0} {
    set channel [open $work_flow/wire.spice]
    set spice [read $channel]
    close $channel
}
check "gates2spice: clk wire load from the SPEF total" {[string match "*\ncwire_clk clk VSS 1.25e-15\n*" $spice]}
check "gates2spice: fill cell without devices" {[string match "*\nxFILLER_0_0 VDD VSS sg13g2_fill_2\n*" $spice]}
foreach {label spef net} {garbled flow_wire_garbled.spef clk net_missing flow_wire.spef gclk file_missing no_such.spef clk} {
    lassign [run_script $root/flow/gates2spice.tcl -spef $cases/$spef -wire $net \
        $cases/flow_netlist.v $work_flow/$label.spice] status output
    check "gates2spice refuses a wire load, $label" {$status != 0 && ![file exists $work_flow/$label.spice]}
}
file delete -force $work_flow

# spacing of wide metal, which signoff's drc does not flag; make all builds the layouts
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
proc metal_space {args} {
    global python root
    set code [catch {exec $python $root/tests/metal_space.py {*}$args 2>@1} output options]
    if {!$code} { return [list 0 $output] }
    set status [lindex [dict get $options -errorcode] end]
    return [list [expr {[string is integer -strict $status] ? $status : 1}] $output]
}
foreach cell {espel_core espel_comp espel_ls espel_drv} {
    lassign [metal_space $root/build/layout/$cell.gds] status output
    check "wide metal spacing of $cell" {$status == 0 && [regexp -all {Metal\d: 0} $output] == 5}
}
set work_space [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] espel_space_[pid]]
file delete -force $work_space
file mkdir $work_space/layout
file copy $root/layout/lib.tcl $root/layout/espel_drv.tcl $work_space/layout
set patched [expr {![catch {exec patch -s -d $work_space -p1 -i $cases/strap_gap_slip.patch 2>@1}]}]
catch {exec sh -c "cd '$work_space' && magic -dnull -noconsole -rcfile \
    '$env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc' layout/espel_drv.tcl \
    </dev/null >magic.log 2>&1"}
lassign [metal_space $work_space/build/layout/espel_drv.gds] status output
check "metal_space catches strap_gap_slip" {$patched && $status == 1 && [string match "*Metal4: 11\n*" $output]}
lassign [metal_space $work_space/no_such.gds] status output
check "metal_space refuses a missing file" {$status == 2}
file delete -force $work_space

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
