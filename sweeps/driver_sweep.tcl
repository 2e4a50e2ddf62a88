#!/usr/bin/env tclsh
# usage: tclsh sweeps/driver_sweep.tcl ?-process {tt ss}? ?-temp {27}? ?-vddio {3.3}? ?-code {0 7}? ?-jobs 2? ?-csv file?
#     ?-netlist extracted|schematic?
# -netlist extracted reads the level shifter and the driver from build/extracted, which
# `signoff extract signoff/driver.toml espel_ls espel_drv` writes.

set root [file normalize [file join [file dirname [info script]] ..]]
set options [dict create process {tt ss ff sf fs} temp {-40 27 105} vddio {3.0 3.3 3.6} \
    code {0 1 2 3 4 5 6 7} jobs 2 csv [file join $root doc driver_sweep.csv] netlist extracted]
foreach {key value} $argv {
    set key [string trimleft $key -]
    if {![dict exists $options $key]} { puts stderr "unknown option -$key"; exit 2 }
    dict set options $key $value
}
dict with options {}
set jobs [expr {min(max($jobs, 1), 8)}]

# corner header
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set corevdd {tt 1.2 ss 1.08 ff 1.32 sf 1.08 fs 1.08}
set passive {tt typ ss wcs ff bcs sf typ fs typ}

proc header {process temp vddio} {
    global models corevdd passive
    set side [dict get $passive $process]
    set lines {}
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process"
    lappend lines ".lib $models/cornerMOShv.lib mos_$process"
    lappend lines ".lib $models/cornerRES.lib res_$side"
    lappend lines ".lib $models/cornerCAP.lib cap_$side"
    lappend lines ".temp $temp"
    lappend lines ".param vdd=[dict get $corevdd $process]"
    lappend lines ".param vddio=$vddio"
    return [join $lines \n]
}

# The kit's PSP models are compiled OSDI, which ngspice loads from a start-up file.
set work [file join $root build driver_work sweep]
file mkdir $work
set init [open [file join $work .spiceinit] w]
foreach library [lsort [glob [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
    puts $init "osdi $library"
}
puts $init "set num_threads=1"
puts $init "set ng_nomodcheck"
close $init
set ::env(SPICE_USERINIT_DIR) $work

set file [open [file join $root benches driver.sp]]
set bench [split [read $file] \n]
close $file
set title [lindex $bench 0]
set body [join [lrange $bench 1 end] \n]

set cells {}
if {$netlist eq "extracted"} {
    foreach cell {espel_ls espel_drv} {
        set path [file join $root build extracted $cell.spice]
        if {![file exists $path]} {
            puts stderr "no $path: run signoff extract signoff/driver.toml espel_ls espel_drv"
            exit 2
        }
        lappend cells ".include $path"
    }
} elseif {$netlist eq "schematic"} {
    foreach cell {espel_ls espel_predrv espel_out espel_drv} {
        lappend cells ".include [file join $root spice $cell.spice]"
    }
} else {
    puts stderr "-netlist is extracted or schematic"
    exit 2
}

# one folder a run
set queue {}
foreach p $process {
    foreach t $temp {
        foreach v $vddio {
            foreach c $code {
                set name ${p}_${t}_${v}_$c
                set folder [file join $work $name]
                file mkdir $folder
                if {![regsub -line {^\.param ncode=\S+ pcode=\S+} $body ".param ncode=$c pcode=$c" text]} {
                    puts stderr "benches/driver.sp has no .param ncode= pcode= line"
                    exit 2
                }
                set deck [open [file join $folder driver.sp] w]
                puts $deck $title
                puts $deck [header $p $t $v]
                puts $deck [join $cells \n]
                puts $deck $text
                close $deck
                lappend queue [list $name $p $t $v $c]
            }
        }
    }
}

# at most -jobs ngspice processes at once
set running 0
set results [dict create]
set failures 0

proc launch {} {
    global queue running work
    while {$running < $::jobs && [llength $queue]} {
        set queue [lassign $queue run]
        set folder [file join $work [lindex $run 0]]
        set pipe [open "|ngspice -b [file join $folder driver.sp] 2>@1" r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list collect $pipe $run ""]
        incr running
    }
}

proc collect {pipe run text} {
    global running results work failures
    append text [read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list collect $pipe $run $text]
        return
    }
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    set name [lindex $run 0]
    set log [open [file join $work $name ngspice.log] w]
    puts -nonewline $log $text
    close $log
    set figures {}
    foreach figure {rise_vns fall_vns} {
        if {[regexp -line "^$figure = (\\S+)" $text -> value] && [string is double -strict $value]} {
            lappend figures [format %.4f $value]
        } else {
            lappend figures failed
            incr failures
        }
    }
    dict set results $name $figures
    incr running -1
    if {$running == 0 && [llength $::queue] == 0} { set ::done 1 } else { launch }
}

set start [clock milliseconds]
launch
vwait done
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

set out [open $csv w]
puts $out "# written by sweeps/driver_sweep.tcl from benches/driver.sp, $netlist level shifter and driver, ncode = pcode = code, [llength [dict keys $results]] runs"
puts $out "process,temp,vddio,code,units,rise_vns,fall_vns"
foreach p $process {
    foreach t $temp {
        foreach v $vddio {
            foreach c $code {
                lassign [dict get $results ${p}_${t}_${v}_$c] rise fall
                puts $out [join [list $p $t $v $c [expr {4 + $c}] $rise $fall] ,]
            }
        }
    }
}
close $out
puts [format "%d runs in %.0f s, %d figures failed, written to %s" [dict size $results] $seconds $failures $csv]
exit [expr {$failures ? 1 : 0}]
