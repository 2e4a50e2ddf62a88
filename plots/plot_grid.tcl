#!/usr/bin/env tclsh
# usage: tclsh plots/plot_grid.tcl ?-png FILE? ?-csv FILE?
# the model's edge rates over temperature at the VDDIO ends, compensated and with the tt codes held

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root plots plot_lib.tcl]
set plot::work [file join $root build model grid]

set processes {ss tt ff sf fs}
set vddios {3.00 3.60}
set colours {3.00 "#c0392b" 3.60 "#2e8b57"}

# one data file, a gnuplot index for each process and VDDIO: temp rise fall rise_held fall_held
# Points that did not run keep their held rates and get NaN for the model's, so the curve breaks.
proc write_data {rows path} {
    global processes vddios
    set blocks [dict create]
    set missing 0
    foreach row $rows {
        set process [dict get $row process]
        set vddio [format %.2f [plot::number $row vddio]]
        if {$process ni $processes} { error "unknown process $process in the grid" }
        set held [list [plot::number $row rise_vns_held] [plot::number $row fall_vns_held]]
        if {[dict get $row run] eq "ok"} {
            set rates [list [plot::number $row rise_vns] [plot::number $row fall_vns]]
        } elseif {[dict get $row run] eq "failed"} {
            set rates {NaN NaN}
            incr missing
        } else {
            error "run is neither ok nor failed: [dict get $row run]"
        }
        if {$vddio ni $vddios} continue
        dict lappend blocks [list $process $vddio] [list [plot::number $row temp] {*}$rates {*}$held]
    }
    set text ""
    foreach process $processes {
        foreach vddio $vddios {
            if {![dict exists $blocks [list $process $vddio]]} { error "no grid points at $process, $vddio V" }
            foreach line [lsort -real -index 0 [dict get $blocks [list $process $vddio]]] {
                append text [join $line " "]\n
            }
            append text "\n\n"
        }
    }
    plot::spill $path $text
    return $missing
}

proc main {csv png} {
    global processes vddios colours
    set rows [plot::read_csv $csv]
    set data [file join $plot::work edge_grid.dat]
    set missing [write_data $rows $data]

    set title "edge rate into 10 pF, real-number model over the grid\\nsolid: codes the model detects, dashed: tt codes held, red: VDDIO 3.0 V, green: VDDIO 3.6 V"
    if {$missing} { append title ", $missing points did not run" }
    set script "set terminal pngcairo noenhanced size 900,460 font \",8\"\nset output \"$png\"\n"
    append script "set multiplot layout 2,5 title \"$title\"\n"
    append script {
set xrange [-45:110]
set yrange [0.75:2.75]
set xtics (-40, 0, 27, 65, 105)
set ytics 0.25
set grid
set key off
set lmargin 6
set arrow 1 from -45,1.0 to 110,1.0 nohead lw 1.5 lc rgb "black"
set arrow 2 from -45,2.0 to 110,2.0 nohead lw 1.5 lc rgb "black"
}
    foreach edge {rise fall} column {2 3} name {rising falling} {
        foreach process $processes {
            append script "set title \"$name, $process\"\n"
            append script [expr {$edge eq "fall" ? "set xlabel \"temperature (C)\"\n" : "unset xlabel\n"}]
            append script [expr {$process eq "ss" ? "set ylabel \"V/ns, 20 to 80 percent\"\n" : "unset ylabel\n"}]
            set curves {}
            set block [expr {[lsearch $processes $process] * [llength $vddios]}]
            foreach vddio $vddios {
                set colour [dict get $colours $vddio]
                lappend curves "\"$data\" index $block using 1:$column with lines lw 1.8 lc rgb \"$colour\" notitle"
                lappend curves "\"$data\" index $block using 1:[expr {$column + 2}] with lines lw 1.2 dt 2 lc rgb \"$colour\" notitle"
                incr block
            }
            append script "plot [join $curves {, }]\n"
        }
    }
    append script "unset multiplot\n"
    plot::draw edge_grid $script $png
}

if {[info script] eq $argv0} {
    set png $root/doc/edge_grid.png
    set csv $root/doc/model_grid.csv
    foreach {key value} $argv {
        switch -- $key {
            -png { set png [file normalize $value] }
            -csv { set csv [file normalize $value] }
            default { puts stderr "plot_grid: unknown option $key"; exit 1 }
        }
    }
    if {[catch {main $csv $png} message]} {
        puts stderr "plot_grid: $message"
        exit 1
    }
}
