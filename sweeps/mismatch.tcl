#!/usr/bin/env tclsh
# usage: tclsh sweeps/mismatch.tcl ?-jobs N? ?-seed N? ?-benches {top order}? ?-reuse 0|1?
# The top bench with fixed mismatch seeds at the edge-rate conditions of least margin, and the
# order bench at tt with its own seeds. Prints every sample and the spread of each side's count,
# and writes the order bench's fractional counts of every sample to doc/order_counts.csv (signoff's
# own draw, samples 1 to 10, which the encoder fit reads) or, with -seed N, to
# doc/order_counts_seedN.csv (signoff's draw N, samples N0001 onwards, a check on the fit).
# -reuse 1 reads the run folders of an earlier run and simulates nothing.

set root [file normalize [file join [file dirname [info script]] ..]]
array set opt {-jobs 4 -seed "" -reuse 0 -benches {top order}}
array set opt $argv
if {$opt(-seed) eq ""} {
    set draw ""
    set seed_flag {}
    set csv doc/order_counts.csv
} elseif {[string is integer -strict $opt(-seed)] && $opt(-seed) >= 1} {
    set draw "seed$opt(-seed)/"
    set seed_flag [list --seed $opt(-seed)]
    set csv doc/order_counts_seed$opt(-seed).csv
} else {
    error "-seed must be a whole number from 1"
}

# the three conditions of least margin in the last sign-off run: {corner temp vddio}
set conditions {
    {fs 105 3.6}
    {ff -40 3.0}
    {fs -40 3.6}
}
set top_samples 6
set order_samples 10

proc signoff_sim {out args} {
    global root opt draw seed_flag
    if {$opt(-reuse)} {
        if {![file isdirectory $root/build/mismatch/$draw$out]} { error "no earlier run in build/mismatch/$draw$out" }
        return
    }
    file delete -force $root/build/mismatch/$draw$out
    set command [list signoff sim signoff/espel.toml {*}$args -j $opt(-jobs) {*}$seed_flag \
        --out build/mismatch/$draw$out]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "[join $command] failed: [string range $output end-600 end]"
    }
}

# NAME = VALUE lines of a log, as a dict
proc figures {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach {- name value} [regexp -all -line -inline {^(\w+)\s+=\s+(\S+)} $text] {
        dict set values $name $value
    }
    return $values
}

proc need {values name where} {
    if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
        error "no $name in $where"
    }
    return [dict get $values $name]
}

cd $root
foreach bench $opt(-benches) {
    if {$bench ni {top order}} { error "unknown bench $bench: top or order" }
}
if {"top" ni $opt(-benches)} { set conditions {} }
foreach condition $conditions {
    lassign $condition corner temp vddio
    set out top_${corner}_${temp}_$vddio
    signoff_sim $out top --corner $corner --at temp=$temp --at vddio=$vddio --samples $top_samples
    set rates {}
    foreach folder [lsort -dictionary [glob -types d $root/build/mismatch/$draw$out/spec/top/*sample*]] {
        set run [figures $folder/run.log]
        set edge [need [figures $folder/post.log] edge_vns $folder/post.log]
        lappend rates $edge
        puts [format "top %-4s %4s C %s V  %-10s ncode %d pcode %d  counts %2d %2d  rise %.3f fall %.3f  edge %.3f V/ns" \
            $corner $temp $vddio [lindex [split [file tail $folder] _] end] \
            [expr {int([need $run ncode $folder])}] [expr {int([need $run pcode $folder])}] \
            [expr {int([need $run count_n $folder])}] [expr {int([need $run count_p $folder])}] \
            [need $run rise_vns $folder] [need $run fall_vns $folder] $edge]
    }
    if {[llength $rates] != $top_samples} { error "$out: [llength $rates] of $top_samples samples" }
    puts [format "top %s %s C %s V: edge %.3f to %.3f V/ns over %d samples" $corner $temp $vddio \
        [tcl::mathfunc::min {*}$rates] [tcl::mathfunc::max {*}$rates] [llength $rates]]
}

if {"order" ni $opt(-benches)} exit
signoff_sim order order --samples $order_samples
set seen 0
set rows {}
foreach folder [lsort -dictionary [glob -types d $root/build/mismatch/${draw}order/spec/order/tt*]] {
    set run [figures $folder/command.log]
    set sample [expr {[regexp {_sample_(\d+)$} $folder - number] ? $number : "nominal"}]
    foreach process {tt ss ff sf fs} {
        set row [list $sample $process]
        foreach side {n p} {
            lappend row [expr {int([need $run count_${side}_$process $folder])}] \
                [format %.3f [need $run shares_${side}_$process $folder]]
        }
        lappend rows [join $row ,]
    }
    if {$sample eq "nominal"} continue
    foreach side {n p} {
        lappend counts($side) [expr {int([need $run count_${side}_tt $folder])}]
        lappend shares($side) [need $run shares_${side}_tt $folder]
    }
    lappend violations [expr {int([need $run violations $folder])}]
    lappend gaps [need $run gap_counts $folder]
    incr seen
}
if {$seen != $order_samples} { error "order: $seen of $order_samples samples" }
if {[llength $rows] != 5 * ($order_samples + 1)} { error "order: no nominal run beside the samples" }
set channel [open $root/$csv w]
puts $channel "# generated by sweeps/mismatch.tcl ([expr {$opt(-seed) eq "" ? "signoff's own draw" : "seed $opt(-seed)"}]): order bench at tt, the nominal run and $order_samples mismatch samples, extracted core"
puts $channel "sample,process,count_n,shares_n,count_p,shares_p"
puts $channel [join $rows \n]
close $channel
puts "fractional counts written to $csv"
foreach side {n p} {
    puts [format "order tt %s: counts %s, fractional %.2f to %.2f shares" $side $counts($side) \
        [tcl::mathfunc::min {*}$shares($side)] [tcl::mathfunc::max {*}$shares($side)]]
}
puts "order violations per sample: $violations"
puts [format "smallest process gap: %.3f shares" [tcl::mathfunc::min {*}$gaps]]
