# procs shared by the bench commands and the sweeps

# centre of the edge-rate window, in V/ns
set centre 1.5

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# a deck of benches/ with a corner header, a netlist and, for the driver and receiver decks, the
# codes: one for both sides, or Ncode then Pcode
proc compose {deck header netlist {codes {}}} {
    global root
    set lines [split [slurp [file join $root $deck]] \n]
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    set ncode [lindex $codes 0]
    set pcode [lindex $codes end]
    if {$codes ne "" && ![regsub -line {^\.param ncode=\S+ pcode=\S+} $body ".param ncode=$ncode pcode=$pcode" body]} {
        error "$deck has no .param ncode= pcode= line"
    }
    return "[lindex $lines 0]\n$header\n.include $netlist\n$body"
}

# one ngspice run in its own folder; returns the log, or fails
proc simulate {folder text} {
    file mkdir $folder
    spill [file join $folder run.sp] $text
    set status [catch {exec sh -c "cd '$folder' && exec ngspice -b run.sp > run.log 2>&1"}]
    set log [slurp [file join $folder run.log]]
    if {$status} {
        error "ngspice failed, see $folder/run.log"
    }
    if {[regexp -nocase {timestep too small|simulation\(s\) aborted} $log]} {
        error "transient aborted, see $folder/run.log"
    }
    return $log
}

proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)" $log -> value] || ![string is double -strict $value]
            || [string match -nocase *nan* $value]} {
        error "no $name"
    }
    return $value
}

# the last "name = number" line of a run log, as ngspice's print and the measures write it
proc read_figure {text name} {
    set matches [regexp -all -inline -line "^\\s*${name}\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $matches] == 0} {
        error "no $name in the run log"
    }
    set value [lindex $matches end]
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# of the rising and falling rates, the one farthest from the window centre
proc pick_edge {rise fall} {
    global centre
    if {abs($fall - $centre) > abs($rise - $centre)} {
        return $fall
    }
    return $rise
}
