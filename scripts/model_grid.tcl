#!/usr/bin/env tclsh
# usage: tclsh scripts/model_grid.tcl ?-jobs 3? ?-out doc/model_grid.csv?
# The model over temperature and VDDIO at every process corner, with its parameters interpolated
# between the conditions of the committed detector, core-count and driver sweeps.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_bench.tcl]

array set option [list -jobs 3 -out [file join $root doc model_grid.csv]]
array set option $argv
set option(-jobs) [expr {min(max($option(-jobs), 1), 3)}]

set processes {tt ss ff sf fs}
set sweep_temps {-40 27 105}
set sweep_vddios {3.0 3.3 3.6}
set grid_temps 27
for {set temp -40} {$temp <= 105} {incr temp 5} { lappend grid_temps $temp }
set grid_temps [lsort -real -unique $grid_temps]
set grid_vddios {}
for {set step 0} {$step <= 12} {incr step} { lappend grid_vddios [format %.2f [expr {3.0 + 0.05 * $step}]] }

# rows of a committed csv by process, temp and vddio (and code, where it has one)
proc read_sweep {path} {
    set rows [dict create]
    set names {}
    foreach line [split [slurp $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line ,]
        if {$names eq ""} {
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} { error "$path: a row has [llength $fields] fields" }
        set row [dict create]
        foreach name $names field $fields {
            dict set row $name $field
        }
        set key [list [dict get $row process] [expr {double([dict get $row temp])}] [expr {double([dict get $row vddio])}]]
        if {[dict exists $row code]} {
            lappend key [dict get $row code]
        }
        dict set rows $key $row
    }
    return $rows
}

proc sweep_value {rows key name} {
    if {![dict exists $rows $key]} { error "no sweep row for $key" }
    set value [dict get $rows $key $name]
    if {![string is double -strict $value]} { error "$name at $key is not a number: $value" }
    return $value
}

# model parameters at one sweep condition
# A single level offset serves both sampling capacitors here: the sweeps keep the fractional
# count at VTH, not the level after every share, so the offset is the one that puts that
# crossing where the core run found it.
proc sweep_parameters {process temp vddio} {
    global detector core driver
    set key [list $process $temp $vddio]
    set result [dict create]
    foreach side {n p} {
        set vs [sweep_value $detector $key vs_$side]
        set ratio [sweep_value $core $key ratio_$side]
        set v0 [sweep_value $core $key v0_$side]
        set vth [sweep_value $core $key vth_$side]
        set shares [sweep_value $core $key shares_$side]
        set decay [expr {pow($ratio, $shares)}]
        set level [expr {($vth - $v0 * $decay) / (1.0 - $decay)}]
        dict set result vs_$side $vs
        dict set result ratio_$side $ratio
        dict set result v0_$side $v0
        dict set result trip_$side [sweep_value $core $key trip_$side]
        dict set result offset_a_$side [expr {$level - $vs}]
        dict set result offset_b_$side [expr {$level - $vs}]
    }
    for {set code 0} {$code < 8} {incr code} {
        foreach edge {rise fall} {
            # rates are interpolated in their logarithm, delays are left out of the grid
            dict set result ${edge}_vns_$code [expr {log([sweep_value $driver [concat $key $code] ${edge}_vns])}]
            dict set result ${edge}_ns_$code 0.0
        }
    }
    return $result
}

# segment of a sorted list that holds value, and the fraction along it
proc bracket {points value} {
    for {set index 0} {$index < [llength $points] - 1} {incr index} {
        set low [lindex $points $index]
        set high [lindex $points $index+1]
        if {$value >= $low && $value <= $high} {
            return [list $low $high [expr {($value - $low) / double($high - $low)}]]
        }
    }
    error "$value lies outside $points"
}

# bilinear in temperature and VDDIO between the four sweep conditions around the point
proc grid_parameters {process temp vddio} {
    global sweep_temps sweep_vddios
    lassign [bracket $sweep_temps $temp] temp_low temp_high temp_fraction
    lassign [bracket $sweep_vddios $vddio] vddio_low vddio_high vddio_fraction
    set weights [list \
        [list $temp_low $vddio_low [expr {(1 - $temp_fraction) * (1 - $vddio_fraction)}]] \
        [list $temp_high $vddio_low [expr {$temp_fraction * (1 - $vddio_fraction)}]] \
        [list $temp_low $vddio_high [expr {(1 - $temp_fraction) * $vddio_fraction}]] \
        [list $temp_high $vddio_high [expr {$temp_fraction * $vddio_fraction}]]]
    set result [dict create]
    foreach entry $weights {
        lassign $entry t v weight
        dict for {name value} [sweep_parameters $process [expr {double($t)}] [expr {double($v)}]] {
            dict set result $name [expr {([dict exists $result $name] ? [dict get $result $name] : 0.0) + $weight * $value}]
        }
    }
    dict for {name value} $result {
        if {[string match *_vns_* $name]} {
            dict set result $name [expr {exp($value)}]
        }
    }
    dict set result vddio $vddio
    dict set result vref $::vref
    return $result
}

# at most -jobs model runs at once
proc launch {} {
    global queue running option image work
    while {$running < $option(-jobs) && [llength $queue]} {
        set queue [lassign $queue job]
        lassign $job process temp vddio parameters
        set folder [file join $work ${process}_${temp}_$vddio]
        file mkdir $folder
        spill [file join $folder plusargs.txt] [join [model_plusargs $parameters] \n]
        set pipe [open "|vvp -n $image [model_plusargs $parameters] 2>@1" r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list collect $pipe $job ""]
        incr running
    }
}

proc collect {pipe job text} {
    global running results work failures
    append text [read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list collect $pipe $job $text]
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    lassign $job process temp vddio parameters
    spill [file join $work ${process}_${temp}_$vddio run.log] $text
    if {$status || ![regexp -line {^faults = 0$} $text] || [catch {run_figures $text} figures]} {
        puts stderr "model failed at $process $temp C $vddio V, see $work/${process}_${temp}_$vddio/run.log"
        incr failures
    } else {
        dict set results [list $process $temp $vddio] [list $figures $parameters]
    }
    incr running -1
    if {$running == 0 && [llength $::queue] == 0} {
        set ::done 1
    } else {
        launch
    }
}

proc main {} {
    global root option processes grid_temps grid_vddios sweep_temps sweep_vddios
    global detector core driver queue running results failures image work
    set detector [read_sweep [file join $root doc det_sweep.csv]]
    set core [read_sweep [file join $root doc core_counts.csv]]
    set driver [read_sweep [file join $root doc driver_sweep.csv]]
    set work [file join $root build model grid]
    set image [compile_model $work]

    set queue {}
    foreach process $processes {
        foreach temp $grid_temps {
            foreach vddio $grid_vddios {
                set parameters [dict merge [grid_parameters $process $temp $vddio] $::timeline]
                lappend queue [list $process $temp $vddio $parameters]
            }
        }
    }
    set total [llength $queue]
    set running 0
    set failures 0
    set results [dict create]
    launch
    vwait ::done
    if {$failures} { error "$failures of $total model runs failed" }

    # the model against the core run's own count at the sweep conditions
    set agreed 0
    set compared 0
    foreach process $processes {
        foreach temp $sweep_temps {
            foreach vddio $sweep_vddios {
                set figures [lindex [dict get $results [list $process $temp [format %.2f $vddio]]] 0]
                foreach side {n p} {
                    incr compared
                    if {[dict get $figures count_$side] == int([sweep_value $core [list $process [expr {double($temp)}] [expr {double($vddio)}]] count_$side])} {
                        incr agreed
                    }
                }
            }
        }
    }

    # codes held at their typical values: the rate of that code at each point
    set typical [lindex [dict get $results [list tt 27 3.30]] 0]
    set held_n [dict get $typical ncode]
    set held_p [dict get $typical pcode]

    set channel [open $option(-out) w]
    puts $channel "# generated by scripts/model_grid.tcl (make model-grid): model/espel_model.sv, parameters bilinear between the conditions of doc/det_sweep.csv (VS, schematic dc), doc/core_counts.csv (ratio, V0, trip, crossing, extracted core) and doc/driver_sweep.csv (rates in their logarithm, schematic driver); held codes Ncode $held_n and Pcode $held_p from the model at tt, 27 C, 3.3 V"
    puts $channel "process,temp,vddio,count_n,count_p,ncode,pcode,rise_vns,fall_vns,rise_vns_held,fall_vns_held"
    set worst [dict create]
    foreach process $processes {
        foreach temp $grid_temps {
            foreach vddio $grid_vddios {
                lassign [dict get $results [list $process $temp $vddio]] figures parameters
                set rise_held [dict get $parameters rise_vns_$held_p]
                set fall_held [dict get $parameters fall_vns_$held_n]
                puts $channel [join [list $process $temp $vddio \
                    {*}[lmap name {count_n count_p ncode pcode} {dict get $figures $name}] \
                    [format %.4f [dict get $figures rise_vns]] [format %.4f [dict get $figures fall_vns]] \
                    [format %.4f $rise_held] [format %.4f $fall_held]] ,]
                foreach {kind values} [list compensated [list [dict get $figures rise_vns] [dict get $figures fall_vns]] held [list $rise_held $fall_held]] {
                    foreach value $values {
                        if {![dict exists $worst $process,$kind]} {
                            dict set worst $process,$kind [list $value $value]
                        }
                        lassign [dict get $worst $process,$kind] low high
                        dict set worst $process,$kind [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
                    }
                }
            }
        }
    }
    close $channel
    puts "wrote $option(-out): $total points, model count equal to the core run's at $agreed of $compared sweep conditions"
    foreach process $processes {
        puts [format "%-3s compensated %.3f to %.3f V/ns, codes held %.3f to %.3f V/ns" $process \
            {*}[dict get $worst $process,compensated] {*}[dict get $worst $process,held]]
    }
}

if {[info script] eq $argv0} {
    if {[catch main message]} {
        puts stderr "model_grid: $message"
        exit 1
    }
}
