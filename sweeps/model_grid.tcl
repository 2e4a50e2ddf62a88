#!/usr/bin/env tclsh
# usage: tclsh sweeps/model_grid.tcl ?-jobs 3? ?-out doc/model_grid.csv?
# The model over temperature and VDDIO at every process corner, with its parameters interpolated
# between the conditions of the committed detector, core-count and driver sweeps.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_bench.tcl]

array set option [list -jobs 3 -out [file join $root doc model_grid.csv]]
array set option $argv
set option(-jobs) [expr {min(max($option(-jobs), 1), 3)}]

set processes {tt ss ff sf fs}
set sweep_temps {-40 27 105}
set sweep_vddios {3.0 3.3 3.6}
set low_limit 1.0
set high_limit 2.0
set grid_temps 27
for {set temp -40} {$temp <= 105} {incr temp 5} { lappend grid_temps $temp }
set grid_temps [lsort -real -unique $grid_temps]
# No sweep holds the receiver, and the grid reads no receiver figure, but the model needs a table:
# the ends of the model bench's at tt, 27 C, 3.3 V.
set receiver {rx_points 2 rx_ratio_0 0.3636 rx_rise_0 0.716 rx_fall_0 0.427 rx_rise_ns_0 1.48
    rx_fall_ns_0 0.89 rx_ratio_1 0.9091 rx_rise_1 0.526 rx_fall_1 0.371 rx_rise_ns_1 0.88
    rx_fall_ns_1 0.94}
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
    return [dict merge $result $::receiver]
}

# at most -jobs model runs at once
proc launch {} {
    global queue running option image work
    while {$running < $option(-jobs) && [llength $queue]} {
        set queue [lassign $queue job]
        lassign $job process temp vddio parameters
        set folder [file join $work ${process}_${temp}_$vddio]
        file mkdir $folder
        set plusargs [model_plusargs $parameters]
        spill [file join $folder plusargs.txt] [join $plusargs \n]
        set pipe [open |[list vvp -n $image {*}$plusargs 2>@1] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list collect $pipe $job ""]
        incr running
    }
}

proc collect {pipe job text} {
    global running results failed work
    append text [read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list collect $pipe $job $text]
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    lassign $job process temp vddio
    set folder [file join $work ${process}_${temp}_$vddio]
    spill [file join $folder run.log] $text
    set reason ""
    if {$status} {
        set reason "vvp failed"
    } elseif {![regexp -line {^faults = 0$} $text]} {
        set reason "the testbench reports faults"
    } elseif {[catch {run_figures $text} figures]} {
        set reason $figures
    }
    if {$reason eq ""} {
        dict set results [list $process $temp $vddio] $figures
    } else {
        puts stderr "model failed at $process $temp C $vddio V ($reason), see $folder/run.log"
        dict set failed [list $process $temp $vddio] $reason
    }
    incr running -1
    if {$running == 0 && [llength $::queue] == 0} {
        set ::done 1
    } else {
        launch
    }
}

# an error inside a pipe handler ends the wait instead of leaving it hanging
proc bgerror {message} {
    set ::fatal $message
    set ::done 1
}

# least-squares slope of y against x
proc slope {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set covariance 0.0
    set variance 0.0
    foreach x $xs y $ys {
        set covariance [expr {$covariance + ($x - $mean_x) * ($y - $mean_y)}]
        set variance [expr {$variance + ($x - $mean_x) ** 2}]
    }
    return [expr {$covariance / $variance}]
}

# lowest and highest rate with where they occur, and the points outside the window
proc note_rate {process kind edge temp vddio value} {
    global extremes outside low_limit high_limit
    set place [list $value $edge $temp $vddio]
    if {![dict exists $extremes $process $kind low] || $value < [lindex [dict get $extremes $process $kind low] 0]} {
        dict set extremes $process $kind low $place
    }
    if {![dict exists $extremes $process $kind high] || $value > [lindex [dict get $extremes $process $kind high] 0]} {
        dict set extremes $process $kind high $place
    }
    if {$value < $low_limit || $value > $high_limit} {
        dict set outside $process $kind points [list $temp $vddio] 1
        set edges [expr {[dict exists $outside $process $kind $edge] ? [dict get $outside $process $kind $edge] : 0}]
        dict set outside $process $kind $edge [incr edges]
    }
}

proc report {line} {
    global summary
    puts $line
    append summary $line\n
}

proc main {} {
    global root option processes grid_temps grid_vddios sweep_temps sweep_vddios
    global detector core driver queue running results failed image work
    global extremes outside low_limit high_limit summary
    set start [clock milliseconds]
    file delete -force $option(-out)
    set detector [read_sweep [file join $root doc det_sweep.csv]]
    set core [read_sweep [file join $root doc core_counts.csv]]
    set driver [read_sweep [file join $root doc driver_sweep.csv]]
    set work [file join $root build model grid]
    set image [compile_model $work]

    # every grid point
    set grid [dict create]
    set queue {}
    foreach process $processes {
        foreach temp $grid_temps {
            foreach vddio $grid_vddios {
                set parameters [grid_parameters $process $temp $vddio]
                dict set grid [list $process $temp $vddio] $parameters
                lappend queue [list $process $temp $vddio [dict merge $parameters $::timeline]]
            }
        }
    }
    set total [llength $queue]
    set running 0
    set results [dict create]
    set failed [dict create]
    launch
    vwait ::done
    if {[info exists ::fatal]} { error $::fatal }

    # codes held at the model's own at tt, 27 C, 3.3 V
    set typical [list tt 27 3.30]
    if {[dict exists $results $typical]} {
        set held_n [dict get $results $typical ncode]
        set held_p [dict get $results $typical pcode]
        set held_text "held codes Ncode $held_n and Pcode $held_p, the model's at tt, 27 C, 3.3 V"
    } else {
        set held_n ""
        set held_text "no held codes, the model did not run at tt, 27 C, 3.3 V"
    }

    # record
    set extremes [dict create]
    set outside [dict create]
    set table_error 0.0
    set channel [open $option(-out) w]
    puts $channel "# generated by make model-grid (tclsh sweeps/model_grid.tcl): figures of the model model/espel_model.sv, not of transistors, with parameters bilinear between the conditions of doc/det_sweep.csv (VS, schematic dc), doc/core_counts.csv (ratio, V0, trip, crossing, extracted core) and doc/driver_sweep.csv (rates in their logarithm, extracted level shifter and driver); $held_text"
    puts $channel "process,temp,vddio,count_n,count_p,ncode,pcode,rise_vns,fall_vns,rise_vns_held,fall_vns_held,run"
    foreach process $processes {
        foreach temp $grid_temps {
            foreach vddio $grid_vddios {
                set key [list $process $temp $vddio]
                set parameters [dict get $grid $key]
                set held {"" ""}
                if {$held_n ne ""} {
                    set held [list [dict get $parameters rise_vns_$held_p] [dict get $parameters fall_vns_$held_n]]
                    foreach edge {rise fall} value $held {
                        note_rate $process held $edge $temp $vddio $value
                    }
                    set held [lmap value $held {format %.4f $value}]
                }
                if {[dict exists $results $key]} {
                    set figures [dict get $results $key]
                    set fields [lmap name {count_n count_p ncode pcode} {dict get $figures $name}]
                    foreach edge {rise fall} code [list [dict get $figures pcode] [dict get $figures ncode]] {
                        set value [dict get $figures ${edge}_vns]
                        note_rate $process compensated $edge $temp $vddio $value
                        set table [dict get $parameters ${edge}_vns_$code]
                        set table_error [expr {max($table_error, 100.0 * abs($value - $table) / $table)}]
                        lappend fields [format %.4f $value]
                    }
                    lappend fields {*}$held ok
                } else {
                    set fields [list "" "" "" "" "" "" {*}$held failed]
                }
                puts $channel [join [list $process $temp $vddio {*}$fields] ,]
            }
        }
    }
    close $channel

    # summary
    set summary ""
    report "wrote $option(-out): [dict size $results] of $total grid points ran, [dict size $failed] failed"
    dict for {key reason} $failed {
        report "  did not run: [join $key { }] ($reason)"
    }
    report "$held_text"
    report [format "model edge against the interpolated driver rate of its code: at most %.3f percent" $table_error]

    # the model against the core run's own count at the sweep conditions
    set agreed 0
    set compared 0
    foreach process $processes {
        foreach temp $sweep_temps {
            foreach vddio $sweep_vddios {
                set key [list $process $temp [format %.2f $vddio]]
                foreach side {n p} {
                    incr compared
                    set latched [expr {int([sweep_value $core [list $process [expr {double($temp)}] [expr {double($vddio)}]] count_$side])}]
                    if {![dict exists $results $key]} {
                        report "  count_$side at [join $key { }]: model did not run, core $latched"
                    } elseif {[dict get $results $key count_$side] != $latched} {
                        report "  count_$side at [join $key { }]: model [dict get $results $key count_$side], core $latched"
                    } else {
                        incr agreed
                    }
                }
            }
        }
    }
    report "model count equal to doc/core_counts.csv at $agreed of $compared sweep conditions and sides"

    # rates per process
    set misses 0
    report [format "%-3s %-11s %-26s %-26s %s" process case lowest highest "points outside 1.0 to 2.0 V/ns (rise, fall)"]
    foreach process $processes {
        foreach kind {compensated held} {
            if {![dict exists $extremes $process $kind]} {
                report [format "%-7s %-11s no rates" $process $kind]
                continue
            }
            set places [lmap end {low high} {
                lassign [dict get $extremes $process $kind $end] value edge temp vddio
                format "%.3f %s %d C %.2f V" $value $edge $temp $vddio
            }]
            set points 0
            set edges {0 0}
            if {[dict exists $outside $process $kind]} {
                set points [dict size [dict get $outside $process $kind points]]
                set edges [lmap edge {rise fall} {expr {[dict exists $outside $process $kind $edge] ? [dict get $outside $process $kind $edge] : 0}}]
            }
            if {$kind eq "compensated"} { incr misses $points }
            report [format "%-3s %-11s %-26s %-26s %d of %d (%d, %d)" $process $kind {*}$places $points \
                [expr {[llength $grid_temps] * [llength $grid_vddios]}] {*}$edges]
        }
    }

    # count against temperature at 3.3 V and against VDDIO at 27 C
    report "count slopes, least squares over the grid / end points: per 10 K at 3.3 V, per 100 mV at 27 C"
    foreach process $processes {
        set line [format "%-3s" $process]
        foreach side {n p} {
            foreach {axis values unit} [list temp $grid_temps 10.0 vddio $grid_vddios 0.1] {
                set xs {}
                set ys {}
                foreach value $values {
                    set key [expr {$axis eq "temp" ? [list $process $value 3.30] : [list $process 27 $value]}]
                    if {[dict exists $results $key]} {
                        lappend xs $value
                        lappend ys [dict get $results $key count_$side]
                    }
                }
                if {[llength $xs] != [llength $values]} {
                    append line "  count_$side/$axis: points missing"
                    continue
                }
                set ends [expr {([lindex $ys end] - [lindex $ys 0]) / double([lindex $xs end] - [lindex $xs 0])}]
                append line [format "  count_%s/%s %+.3f / %+.3f" $side $axis [expr {[slope $xs $ys] * $unit}] [expr {$ends * $unit}]]
            }
        }
        report $line
    }
    foreach process $processes {
        set counts [lmap side {n p} {
            set values [lmap key [dict keys $results [list $process * *]] {dict get $results $key count_$side}]
            if {[llength $values] == 0} { continue }
            format "count_%s %d to %d" $side [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
        }]
        report "$process [join $counts {, }]"
    }
    report [format "run time %.0f s, %d jobs" [seconds_since $start] $option(-jobs)]
    spill [file join $work summary.txt] $summary

    if {[dict size $failed] || $held_n eq ""} { error "[dict size $failed] of $total model runs failed" }
    if {$misses} { error "$misses compensated grid points outside 1.0 to 2.0 V/ns" }
}

if {[info script] eq $argv0} {
    if {[catch main message]} {
        puts stderr "model_grid: $message"
        exit 1
    }
}
