#!/usr/bin/env tclsh
# prints reached_pct: the least share of the swing that the load reaches within any bit

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] prbs7.tcl]

# wrdata columns: time v(dout) time v(load)
proc read_wave {path} {
    set channel [open $path]
    set times {}
    set dout {}
    set load {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 4} {
            close $channel
            error "unreadable wave line: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "unreadable wave line: $line"
            }
        }
        lappend times [lindex $line 0]
        lappend dout [lindex $line 1]
        lappend load [lindex $line 3]
    }
    close $channel
    if {[llength $times] < 2} {
        error "no wave in $path"
    }
    return [list $times $dout $load]
}

# first time after t_from that values cross level upwards
proc rising_cross {times values level t_from} {
    set previous ""
    foreach t $times v $values {
        if {$t < $t_from} continue
        if {$previous ne "" && [lindex $previous 1] < $level && $v >= $level} {
            lassign $previous tp vp
            return [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
        }
        set previous [list $t $v]
    }
    error "no rising crossing of $level after $t_from"
}

# The pad's bit windows follow dout's, shifted by the time from dout's first rise to the load
# leaving its rail (10 percent of swing). A bit's reach is the furthest the load gets toward the
# bit's level inside its window, so the start of the next edge does not count against it.
proc reached_pct {times dout load bits tbits bitrate vlevel vio} {
    set t_in [rising_cross $times $dout [expr {$vlevel / 2.0}] $tbits]
    set t_out [rising_cross $times $load [expr {$vio / 10.0}] $tbits]
    set delay [expr {$t_out - $t_in}]
    set count [llength $bits]
    set t_last [expr {$tbits + $count / $bitrate + $delay}]
    if {$t_last > [lindex $times end]} {
        error "the wave ends before the last bit"
    }
    set best [lrepeat $count -1.0]
    foreach t $times v $load {
        set k [expr {int(floor(($t - $tbits - $delay) * $bitrate))}]
        if {$k < 0 || $k >= $count} continue
        set share [expr {[lindex $bits $k] ? $v / $vio : 1.0 - $v / $vio}]
        if {$share > [lindex $best $k]} { lset best $k $share }
    }
    set least 100.0
    foreach share $best {
        if {$share < 0} {
            error "a bit window holds no sample"
        }
        set least [expr {min($least, 100.0 * $share)}]
    }
    return $least
}

if {[info script] eq $argv0} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    if {[catch {
        set channel [open [file join $folder run.log]]
        set text [read $channel]
        close $channel
        set bitrate [read_figure $text bitrate_hz]
        set tbits [read_figure $text tbits_s]
        set vio [read_figure $text vio_v]
        lassign [read_wave [file join $folder prbs_wave.txt]] times dout load
        set vlevel [tcl::mathfunc::max {*}$dout]
        set reached [reached_pct $times $dout $load [prbs7] $tbits $bitrate $vlevel $vio]
    } message]} {
        puts stderr "prbs_reached: $message"
        exit 1
    }
    puts [format "reached_pct = %.2f" $reached]
}
