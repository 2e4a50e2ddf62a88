# Reads the accumulator of a detector at each comparator strobe from an ngspice wrdata file and
# turns the samples into a fractional share count, the start level and the step ratio.
# Sourced by the order bench and the extracted-core count run; the procs raise an error on any
# input they cannot read.

namespace eval share_count {}

# wrdata writes a time column before every vector; returns a dict of name -> list of values,
# with the time under "time"
proc share_count::read_wrdata {path names} {
    set channel [open $path]
    set columns [expr {2 * [llength $names]}]
    set data [dict create time {}]
    foreach name $names { dict set data $name {} }
    set rows 0
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq ""} continue
        if {[llength $fields] != $columns} {
            close $channel
            error "$path: a row has [llength $fields] fields, expected $columns"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "$path: not a number: $field"
            }
        }
        dict lappend data time [lindex $fields 0]
        set index 1
        foreach name $names {
            dict lappend data $name [lindex $fields $index]
            incr index 2
        }
        incr rows
    }
    close $channel
    if {$rows < 2} { error "$path holds $rows rows" }
    return $data
}

# first time after start at which the list crosses level upwards, linearly interpolated
proc share_count::rise_after {times values level start} {
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $start && $previous_value < $level && $value >= $level} {
            return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return ""
}

# value of the list at a time, linearly interpolated
proc share_count::value_at {times values at} {
    set previous_time ""
    foreach time $times value $values {
        if {$time >= $at} {
            if {$previous_time eq ""} { return $value }
            return [expr {$previous_value + ($value - $previous_value) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "no sample at [format %.4g $at] s"
}

# accumulator levels just before each strobe that follows the count enable, and the strobe times:
# sample k is the level that share k left. start is the level when the count enable rises (the
# start level V0).
proc share_count::samples {data accumulator {logic_high 0.6}} {
    set times [dict get $data time]
    set enable [share_count::rise_after $times [dict get $data cnt] $logic_high 0]
    if {$enable eq ""} { error "the count enable never rises" }
    set start [share_count::value_at $times [dict get $data $accumulator] $enable]
    set levels {}
    set strobes {}
    set from $enable
    while {1} {
        set strobe [share_count::rise_after $times [dict get $data stb] $logic_high $from]
        if {$strobe eq ""} break
        lappend levels [share_count::value_at $times [dict get $data $accumulator] [expr {$strobe - 0.1e-9}]]
        lappend strobes $strobe
        set from [expr {$strobe + 1e-9}]
    }
    if {[llength $levels] < 2} { error "fewer than two strobes after the count enable" }
    return [list $start $levels $strobes]
}

# fractional share count at which the levels first reach trip: k - 1 plus the fraction of the
# step from share k - 1 to share k, with share 0 at the start level
proc share_count::crossing {start levels trip} {
    set previous $start
    set share 0
    foreach level $levels {
        incr share
        if {$level >= $trip} {
            if {$level <= $previous} { error "the accumulator did not rise at share $share" }
            return [expr {$share - 1 + ($trip - $previous) / double($level - $previous)}]
        }
        set previous $level
    }
    error "the accumulator never reached [format %.4f $trip] V"
}

# step ratio of the recursion level(k) = target - (target - level(k - 1)) * ratio. The two
# sampling capacitors alternate, so steps are compared two shares apart:
# ratio^2 = (l(k+3) - l(k+2)) / (l(k+1) - l(k))
proc share_count::ratio {levels} {
    if {[llength $levels] < 4} { error "fewer than four levels" }
    set ratios {}
    foreach l0 [lrange $levels 0 end-3] l1 [lrange $levels 1 end-2] l2 [lrange $levels 2 end-1] l3 [lrange $levels 3 end] {
        if {$l1 - $l0 <= 0 || $l3 - $l2 <= 0} { error "the accumulator did not rise" }
        lappend ratios [expr {sqrt(($l3 - $l2) / ($l1 - $l0))}]
    }
    set ratios [lsort -real $ratios]
    return [lindex $ratios [expr {[llength $ratios] / 2}]]
}

# the smallest of a list of {name value} gaps
proc share_count::smallest {gaps} {
    if {$gaps eq ""} { error "no gaps" }
    set best ""
    foreach {name value} $gaps {
        if {![string is double -strict $value]} { error "gap $name is not a number: $value" }
        if {$best eq "" || $value < [lindex $best 1]} { set best [list $name $value] }
    }
    return $best
}
