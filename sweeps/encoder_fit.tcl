#!/usr/bin/env tclsh
# usage: tclsh sweeps/encoder_fit.tcl ?-counts FILE? ?-rates FILE? ?-order FILE? ?-write 0|1?
# Fits the two encoder tables for the largest worst-case margin to 1.0 to 2.0 V/ns and, with
# -write 1, writes their thresholds into rtl/espel_ctrl.sv.

set root [file normalize [file join [file dirname [info script]] ..]]
array set opt [list -counts $root/doc/core_counts.csv -rates $root/doc/driver_sweep.csv \
    -order $root/doc/order_counts.csv -write 0]
array set opt $argv

set low_rate 1.0
set high_rate 2.0
set last_count 48
set codes {0 1 2 3 4 5 6 7}

# pairs that must take distinct codes in every run of the order bench: {side weaker stronger}
set orders {{n ss tt} {n tt ff} {p ss tt} {p tt ff} {n sf fs} {p fs sf}}

proc read_csv {path} {
    set channel [open $path]
    set header {}
    set rows {}
    while {[gets $channel line] >= 0} {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path: $line has [llength $fields] fields, the header [llength $header]"
        }
        set row [dict create]
        foreach name $header value $fields { dict set row $name $value }
        lappend rows $row
    }
    close $channel
    if {$rows eq ""} { error "$path holds no rows" }
    return $rows
}

proc key {row} {
    return [format "%s/%g/%g" [dict get $row process] [dict get $row temp] [dict get $row vddio]]
}

# a count above saturation, or one that never crossed, is saturation
proc whole_count {value} {
    global last_count
    if {$value eq "inf"} { return $last_count }
    if {![string is double -strict $value]} { error "count is not a number: $value" }
    return [expr {min($last_count, max(1, int(ceil($value - 1e-9))))}]
}

# margin in log edge rate to the nearer end of the window; negative outside it
proc margin {rate} {
    global low_rate high_rate
    return [expr {min(log($rate / $low_rate), log($high_rate / $rate))}]
}

# distance from the window's centre in log edge rate, which breaks ties between equal margins
proc offset {rate} {
    global low_rate high_rate
    set error [expr {log($rate / sqrt($low_rate * $high_rate))}]
    return [expr {$error * $error}]
}

# {worst margin, sum of squared offsets}: the larger margin wins, then the smaller sum
proc better {a b} {
    if {abs([lindex $a 0] - [lindex $b 0]) > 1e-9} { return [expr {[lindex $a 0] > [lindex $b 0]}] }
    return [expr {[lindex $a 1] < [lindex $b 1]}]
}

# rate(condition,side,code)
foreach row [read_csv $opt(-rates)] {
    set rate([key $row],p,[dict get $row code]) [dict get $row rise_vns]
    set rate([key $row],n,[dict get $row code]) [dict get $row fall_vns]
}

# conditions that land on each count
foreach row [read_csv $opt(-counts)] {
    foreach side {n p} {
        set count [whole_count [dict get $row count_$side]]
        lappend members($side,$count) [key $row]
        set at([key $row],$side) $count
    }
}

# counts of the order pairs, from the order bench at tt (doc/order_counts.csv, written by
# sweeps/mismatch.tcl): the nominal run and every mismatch sample, each a set of pairs of its own
set samples {}
foreach row [read_csv $opt(-order)] {
    set sample [expr {[dict exists $row sample] ? [dict get $row sample] : "nominal"}]
    if {$sample ni $samples} { lappend samples $sample }
    foreach side {n p} {
        set order_count($sample,[dict get $row process],$side) [whole_count [dict get $row count_$side]]
    }
}

# For each side: best(count, code, pending) is the largest worst margin over the conditions up
# to count, with code at count. pending lists the order pairs opened below count whose code has
# not stepped yet; a pair closes at the weaker corner's count and must have stepped by then.
proc fit_side {side} {
    global members rate codes last_count orders order_count samples
    # each pair must step above the stronger corner's highest count in any run and at or below
    # the weaker corner's lowest, so a count that mismatch moves within the runs' spread, on
    # either corner and in either direction, keeps the pair apart
    set pairs {}
    foreach order $orders {
        lassign $order order_side weaker stronger
        if {$order_side ne $side} continue
        set from 0
        set to $last_count
        foreach sample $samples {
            foreach process [list $weaker $stronger] {
                if {![info exists order_count($sample,$process,$side)]} {
                    error "no count for $process on side $side in sample $sample"
                }
            }
            set from [expr {max($from, $order_count($sample,$stronger,$side))}]
            set to [expr {min($to, $order_count($sample,$weaker,$side))}]
        }
        if {$to <= $from} {
            error "side $side: $weaker counts down to $to and $stronger up to $from over the runs, so no table orders them"
        }
        lappend pairs [list $from $to]
    }
    set opens {}
    foreach pair [lsort -unique $pairs] { lappend opens [lindex $pair 0] $pair }

    # states: code and pending pairs -> {worst margin, sum of squared offsets, path of codes}
    set states [dict create [list -1 {}] [list 1e9 0.0 {}]]
    for {set count 1} {$count <= $last_count} {incr count} {
        set next [dict create]
        dict for {state value} $states {
            lassign $state previous pending
            lassign $value worst squares path
            foreach code $codes {
                if {$code < $previous} continue
                set stepped [expr {$previous >= 0 && $code > $previous}]
                set still {}
                set broken 0
                foreach pair $pending {
                    lassign $pair from to
                    if {$stepped} continue
                    if {$count == $to} { set broken 1; break }
                    lappend still $pair
                }
                if {$broken} continue
                set score $worst
                set sum $squares
                if {[info exists members($side,$count)]} {
                    foreach condition $members($side,$count) {
                        set score [expr {min($score, [margin $rate($condition,$side,$code)])}]
                        set sum [expr {$sum + [offset $rate($condition,$side,$code)]}]
                    }
                }
                foreach {from pair} $opens {
                    if {$from == $count} { lappend still $pair }
                }
                set new_state [list $code [lsort $still]]
                if {![dict exists $next $new_state] || [better [list $score $sum] [dict get $next $new_state]]} {
                    dict set next $new_state [list $score $sum [concat $path $code]]
                }
            }
        }
        set states $next
    }

    # no pair may stay open at the end
    set best ""
    dict for {state value} $states {
        if {[lindex $state 1] ne ""} continue
        if {$best eq "" || [better $value $best]} { set best $value }
    }
    if {$best eq ""} { error "side $side: no monotone table keeps the order pairs apart" }
    return [list [lindex $best 0] [lindex $best 2]]
}

# thresholds: the lowest count that takes each code from 1 to 7, or 63 for a code never used
proc thresholds {path} {
    set steps {}
    foreach code {1 2 3 4 5 6 7} {
        set first 63
        set count 1
        foreach value $path {
            if {$value >= $code} { set first $count; break }
            incr count
        }
        if {$code <= [lindex $path 0]} { set first 0 }
        lappend steps $first
    }
    return $steps
}

foreach side {n p} {
    set counts {}
    foreach process {ss tt ff sf fs} {
        set seen {}
        foreach sample $samples { lappend seen $order_count($sample,$process,$side) }
        lappend counts "$process [tcl::mathfunc::min {*}$seen] to [tcl::mathfunc::max {*}$seen]"
    }
    puts "$side counts of the order bench over [llength $samples] runs: [join $counts {, }]"
    lassign [fit_side $side] worst path
    set steps($side) [thresholds $path]
    puts [format "%s worst margin %.1f %%, thresholds %s" $side [expr {(exp($worst) - 1) * 100}] $steps($side)]
    set count 1
    foreach code $path {
        if {[info exists members($side,$count)]} {
            set rates {}
            foreach condition $members($side,$count) { lappend rates $rate($condition,$side,$code) }
            puts [format "  count %2d code %d  %2d conditions  %.2f to %.2f V/ns" $count $code \
                [llength $rates] [tcl::mathfunc::min {*}$rates] [tcl::mathfunc::max {*}$rates]]
        }
        incr count
    }
}

if {$opt(-write)} {
    set path $root/rtl/espel_ctrl.sv
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach {side name} {n NCODE_STEPS p PCODE_STEPS} {
        set values {}
        foreach value $steps($side) { lappend values "6'd$value" }
        set line "  localparam logic \[41:0\] $name = {[join $values {, }]};"
        if {![regsub -line "^  localparam logic \\\[41:0\\\] $name = .*;\$" $text $line text]} {
            error "no $name line in $path"
        }
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "thresholds written to $path"
}
