#!/usr/bin/env tclsh
# usage: tclsh benches/top_summary.tcl LOG
# prints the counts, codes, READY time and edge rates of one run of the top bench from its log

proc die {message} {
    puts stderr "top_summary: $message"
    exit 1
}

# the one value printed under a name; ngspice's print gives "name = value"
proc printed {text name} {
    set pattern "^\\s*$name\\s*=\\s*(\\S+)\\s*\$"
    set found [regexp -all -line $pattern $text]
    if {$found == 0} { error "no $name in the log" }
    if {$found > 1} { error "$name is printed $found times" }
    regexp -line $pattern $text -> value
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

proc whole {text name} {
    set value [printed $text $name]
    if {$value != round($value) || $value < 0} { error "$name is not a whole number: $value" }
    return [expr {int(round($value))}]
}

proc code {text name} {
    set value [whole $text $name]
    if {$value > 7} { error "$name is not 0 to 7: $value" }
    return $value
}

proc positive {text name} {
    set value [printed $text $name]
    if {$value <= 0} { error "$name is not positive: $value" }
    return $value
}

proc summary {text} {
    set lines {}
    lappend lines [format "  %-7s N %d shares, P %d shares" counts [whole $text count_n] [whole $text count_p]]
    lappend lines [format "  %-7s Ncode %d, Pcode %d" codes [code $text ncode] [code $text pcode]]
    lappend lines [format "  %-7s %.3f us after PD falls" READY [positive $text ready_us]]
    lappend lines [format "  %-7s rise %.3f V/ns, fall %.3f V/ns" edges [positive $text rise_vns] [positive $text fall_vns]]
    return [join $lines \n]
}

if {[llength $argv] != 1} { die "expected one log, got [llength $argv] arguments" }
set log [lindex $argv 0]
if {![file isfile $log]} { die "no log $log" }
if {[catch {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set lines [summary $text]
} message]} {
    die "$message ($log)"
}
puts "top bench, from $log"
puts $lines
