#!/usr/bin/env tclsh
# usage: tclsh scripts/mismatch.tcl ?-jobs N?
# The top bench with fixed mismatch seeds at the edge-rate conditions of least margin, and the
# order bench at tt with its own seeds. Prints every sample and the spread of each side's count.

set root [file normalize [file join [file dirname [info script]] ..]]
array set opt {-jobs 4}
array set opt $argv

# the three conditions of least margin in the last sign-off run: {corner temp vddio}
set conditions {
    {fs 105 3.6}
    {ff -40 3.0}
    {fs -40 3.6}
}
set top_samples 6
set order_samples 10

proc signoff_sim {out args} {
    global root opt
    file delete -force $root/build/mismatch/$out
    set command [list signoff sim signoff/espel.toml {*}$args -j $opt(-jobs) --out build/mismatch/$out]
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
foreach condition $conditions {
    lassign $condition corner temp vddio
    set out top_${corner}_${temp}_$vddio
    signoff_sim $out top --corner $corner --at temp=$temp --at vddio=$vddio --samples $top_samples
    set rates {}
    foreach folder [lsort -dictionary [glob -types d $root/build/mismatch/$out/spec/top/*sample*]] {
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

signoff_sim order order --samples $order_samples
set seen 0
foreach folder [lsort -dictionary [glob -types d $root/build/mismatch/order/spec/order/*sample*]] {
    set run [figures $folder/command.log]
    foreach side {n p} {
        lappend counts($side) [expr {int([need $run count_${side}_tt $folder])}]
        lappend shares($side) [need $run shares_${side}_tt $folder]
    }
    lappend violations [expr {int([need $run violations $folder])}]
    lappend gaps [need $run gap_counts $folder]
    incr seen
}
if {$seen != $order_samples} { error "order: $seen of $order_samples samples" }
foreach side {n p} {
    puts [format "order tt %s: counts %s, fractional %.2f to %.2f shares" $side $counts($side) \
        [tcl::mathfunc::min {*}$shares($side)] [tcl::mathfunc::max {*}$shares($side)]]
}
puts "order violations per sample: $violations"
puts [format "smallest process gap: %.3f shares" [tcl::mathfunc::min {*}$gaps]]
