#!/usr/bin/env tclsh
# usage: tclsh plots/plot_wake.tcl ?-png FILE? ?-corner tt? ?-rerun 1?
# the top bench's first wake-ups on the extracted core, through signoff, drawn from its wrdata;
# -rerun 0 draws the last run again

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root plots plot_lib.tcl]
source [file join $root benches share_count.tcl]

set names {pd ready accn accp vthn vthp cmpn cmpp ncode pcode}

# level of a waveform at a time, from the sample at or after it
proc level_at {times values at} {
    foreach time $times value $values {
        if {$time >= $at} { return $value }
    }
    error "no sample at $at s"
}

proc main {png corner rerun} {
    global root names
    if {$rerun} {
        set logs [plot::simulate [plot::config] wake $corner wake_$corner 1]
    } else {
        set logs [plot::logs wake wake_$corner]
    }
    set folder [file dirname [lindex $logs 0]]
    set log [plot::slurp [lindex $logs 0]]
    set figures [dict create]
    foreach name {ncode pcode count_n count_p ready_us t_pd_us t_cmpn_us t_cmpp_us} {
        dict set figures $name [plot::figure $log $name]
    }
    draw_wake $png $corner $folder $figures
}

proc draw_wake {png corner folder figures} {
    global names
    dict with figures {}
    set data [share_count::read_wrdata $folder/wake_wave.txt $names]

    set times [dict get $data time]
    set text ""
    for {set index 0} {$index < [llength $times]} {incr index} {
        set row [list [format %.5f [expr {[lindex $times $index] * 1e6}]]]
        foreach name $names { lappend row [lindex [dict get $data $name] $index] }
        append text [join $row] \n
    }
    plot::spill $plot::work/wake_$corner.dat $text

    # trip marks: accumulator level at each side's first decision
    set marks ""
    foreach side {n p} {
        set at [expr {[dict get $figures t_cmp${side}_us] * 1e-6}]
        set level [level_at $times [dict get $data acc$side] [expr {$at - 2e-9}]]
        append marks "[format %.5f [expr {$at * 1e6}]] $level\n"
    }
    plot::spill $plot::work/wake_${corner}_trip.dat $marks

    set summary [format "count %d and %d shares, Ncode %d, Pcode %d, READY %.3f us after PD falls at %.1f us" \
        [expr {int($count_n)}] [expr {int($count_p)}] [expr {int($ncode)}] [expr {int($pcode)}] \
        $ready_us $t_pd_us]
    set script [string map [list @DATA@ $plot::work/wake_$corner.dat @TRIP@ $plot::work/wake_${corner}_trip.dat \
        @PNG@ $png @CORNER@ $corner @SUMMARY@ $summary] {
set terminal pngcairo noenhanced size 900,620 font ",9"
set output "@PNG@"
set multiplot layout 3,1 title "whole circuit at @CORNER@, extracted core, level shifters and driver\n@SUMMARY@"
set xrange [0.5:2.0]
set grid
set lmargin 9
set rmargin 12
set key outside right top vertical Left reverse

set title "pins"
set ylabel "V"
set yrange [-0.1:1.4]
unset xlabel
set format x ""
plot "@DATA@" using 1:2 with lines lw 2 lc rgb "#555555" title "PD", \
     "" using 1:3 with lines lw 2 lc rgb "#2e8b57" title "READY"

set title "accumulators and comparator thresholds"
set ylabel "V"
set yrange [0.42:0.58]
plot "@DATA@" using 1:4 with lines lw 1.5 lc rgb "#1f5fa8" title "ACCN", \
     "" using 1:5 with lines lw 1.5 lc rgb "#c0392b" title "ACCP", \
     "" using 1:6 with lines dt 2 lw 1 lc rgb "#1f5fa8" title "VTHN", \
     "" using 1:7 with lines dt 2 lw 1 lc rgb "#c0392b" title "VTHP", \
     "@TRIP@" using 1:2 with points pt 6 ps 1.5 lw 2 lc rgb "black" title "trip"

set title "drive codes"
set ylabel "code"
set yrange [-0.5:7.5]
set ytics 1
set format x "%g"
set xlabel "time (us)"
plot "@DATA@" using 1:10 with steps lw 2 lc rgb "#1f5fa8" title "Ncode", \
     "" using 1:11 with steps lw 2 dt 2 lc rgb "#c0392b" title "Pcode"
unset multiplot
}]
    plot::draw wake_$corner $script $png
    puts $summary
}

if {[info script] eq $argv0} {
    set png $root/doc/wake_tt.png
    set corner tt
    set rerun 1
    foreach {key value} $argv {
        switch -- $key {
            -png { set png [file normalize $value] }
            -corner { set corner $value }
            -rerun { set rerun [string is true -strict $value] }
            default { puts stderr "plot_wake: unknown option $key"; exit 1 }
        }
    }
    if {[catch {main $png $corner $rerun} message]} {
        puts stderr "plot_wake: $message"
        exit 1
    }
}
