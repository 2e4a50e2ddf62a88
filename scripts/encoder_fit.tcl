#!/usr/bin/env tclsh
# fits the two encoder tables from the detector sweep and the driver sweep
# usage: tclsh scripts/encoder_fit.tcl ?detector.csv? ?driver.csv?

set root [file normalize [file join [file dirname [info script]] ..]]
set detector_csv [expr {[llength $argv] > 0 ? [lindex $argv 0] : "$root/doc/det_sweep.csv"}]
set driver_csv [expr {[llength $argv] > 1 ? [lindex $argv 1] : "$root/doc/driver_sweep.csv"}]

# the rate each code aims at: the geometric centre of 1.2 to 1.8 V/ns
set target [expr {sqrt(1.2 * 1.8)}]
set last_count 24

proc read_csv {path} {
    set channel [open $path]
    set header {}
    set rows {}
    while {[gets $channel line] >= 0} {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line ,]
        if {$header eq ""} { set header $fields; continue }
        set row [dict create]
        foreach name $header value $fields { dict set row $name $value }
        lappend rows $row
    }
    close $channel
    return $rows
}

proc key {row} {
    return [format "%s/%g/%g" [dict get $row process] [dict get $row temp] [dict get $row vddio]]
}

# rate(condition, side, code)
array set rate {}
foreach row [read_csv $driver_csv] {
    set rate([key $row],p,[dict get $row code]) [dict get $row rise_vns]
    set rate([key $row],n,[dict get $row code]) [dict get $row fall_vns]
}

# conditions that land on each count, per side
array set members {}
foreach row [read_csv $detector_csv] {
    foreach side {n p} {
        set count [dict get $row count_$side]
        set step [expr {$count eq "inf" ? $last_count : min($last_count, int(ceil($count)))}]
        lappend members($side,$step) [key $row]
    }
}

# cost of a code for a set of conditions: {worst log error, sum of squared log errors}
proc cost {side code conditions} {
    global rate target
    set worst 0.0
    set squares 0.0
    foreach condition $conditions {
        set error [expr {abs(log($rate($condition,$side,$code) / $target))}]
        set worst [expr {max($worst, $error)}]
        set squares [expr {$squares + $error * $error}]
    }
    return [list $worst $squares]
}

proc combine {a b} {
    return [list [expr {max([lindex $a 0], [lindex $b 0])}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# the worst error decides, and the sum of squares breaks ties
proc better {a b} {
    if {[lindex $a 0] eq "inf" || [lindex $a 0] == Inf} { return 0 }
    if {[lindex $b 0] eq "inf" || [lindex $b 0] == Inf} { return 1 }
    if {abs([lindex $a 0] - [lindex $b 0]) > 1e-9} { return [expr {[lindex $a 0] < [lindex $b 0]}] }
    return [expr {[lindex $a 1] < [lindex $b 1]}]
}

# Minimax over monotone tables: best(step, code) is the least cost of the counts up to step with
# code at step. Counts in strict_steps must each take a higher code than the count below,
# so that neighbouring process corners at 27 C keep distinct codes.
set strict_steps {7 8}

foreach side {n p} {
    set steps {}
    for {set step 0} {$step <= $last_count} {incr step} {
        if {[info exists members($side,$step)]} { lappend steps $step }
    }
    set previous_step ""
    foreach step $steps {
        for {set code 0} {$code <= 7} {incr code} {
            set own [cost $side $code $members($side,$step)]
            if {$previous_step eq ""} {
                set best($step,$code) $own
                set from($step,$code) -1
                continue
            }
            set strict [expr {[lsearch $strict_steps $step] >= 0 && $previous_step == $step - 1}]
            set best($step,$code) {inf inf}
            set from($step,$code) -1
            for {set before 0} {$before <= ($strict ? $code - 1 : $code)} {incr before} {
                set total [combine $own $best($previous_step,$before)]
                if {[better $total $best($step,$code)]} {
                    set best($step,$code) $total
                    set from($step,$code) $before
                }
            }
        }
        set previous_step $step
    }
    if {$previous_step eq ""} {
        error "no detector conditions for side $side"
    }

    # trace back from the last count reached
    set code 0
    for {set candidate 1} {$candidate <= 7} {incr candidate} {
        if {[better $best($previous_step,$candidate) $best($previous_step,$code)]} { set code $candidate }
    }
    array unset chosen
    foreach step [lreverse $steps] {
        set chosen($step) $code
        set code $from($step,$code)
    }

    foreach step $steps {
        set lowest 1e9
        set highest 0
        foreach condition $members($side,$step) {
            set value $rate($condition,$side,$chosen($step))
            set lowest [expr {min($lowest, $value)}]
            set highest [expr {max($highest, $value)}]
        }
        puts [format "%s count %2d code %d  %2d conditions  %.2f to %.2f V/ns" $side $step $chosen($step) [llength $members($side,$step)] $lowest $highest]
    }

    # counts that no condition reached take the code of the count below, or of the first one
    set table {}
    set carry $chosen([lindex $steps 0])
    for {set step 0} {$step <= $last_count} {incr step} {
        if {[info exists chosen($step)]} { set carry $chosen($step) }
        lappend table $carry
    }
    puts "$side table [join $table { }]"
}
