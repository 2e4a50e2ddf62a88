#!/usr/bin/env tclsh
# usage: tclsh plots/plot_counts.tcl ?-png FILE?
# the extracted core's latched counts against temperature and VDDIO at each process corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root plots plot_lib.tcl]

set processes {ss tt ff sf fs}
set vddios {3.0 3.3 3.6}
set colours {3.0 "#c0392b" 3.3 "#1f5fa8" 3.6 "#2e8b57"}

# one data file, a gnuplot index for each process and VDDIO: temp count_n count_p
proc write_data {rows path} {
    global processes vddios
    set text ""
    foreach process $processes {
        foreach vddio $vddios {
            foreach temp {-40 27 105} {
                set row [plot::find_row $rows process $process temp $temp vddio $vddio]
                append text "$temp [plot::number $row count_n] [plot::number $row count_p]\n"
            }
            append text "\n\n"
        }
    }
    plot::spill $path $text
}

proc main {png} {
    global root processes vddios colours
    set rows [plot::read_csv $root/doc/core_counts.csv]
    set data $plot::work/core_counts.dat
    write_data $rows $data

    set script "set terminal pngcairo noenhanced size 860,440 font \",8\"\nset output \"$png\"\n"
    append script {
set multiplot layout 2,5 title "latched count, extracted core, one wake-up at each condition"
set xrange [-55:120]
set yrange [7:27]
set xtics (-40, 27, 105)
set ytics 4
set grid
set key off
set lmargin 6
}
    set index 0
    foreach side {n p} column {2 3} name {NMOS PMOS} {
        foreach process $processes {
            append script "set title \"$name, $process\"\n"
            append script [expr {$side eq "p" ? "set xlabel \"temperature (C)\"\n" : "unset xlabel\n"}]
            append script [expr {$process eq "ss" ? "set ylabel \"count (shares)\"\n" : "unset ylabel\n"}]
            if {$side eq "n" && $process eq "ss"} {
                append script "set key top left\n"
            } else {
                append script "set key off\n"
            }
            set curves {}
            set block [expr {[lsearch $processes $process] * [llength $vddios]}]
            foreach vddio $vddios {
                lappend curves "\"$data\" index $block using 1:$column with linespoints pt 7 ps 0.7 lw 1.5 lc rgb \"[dict get $colours $vddio]\" title \"$vddio V\""
                incr block
            }
            append script "plot [join $curves {, }]\n"
        }
    }
    append script "unset multiplot\n"
    plot::draw core_counts $script $png
}

if {[info script] eq $argv0} {
    set png $root/doc/core_counts.png
    foreach {key value} $argv {
        if {$key ne "-png"} { puts stderr "plot_counts: unknown option $key"; exit 1 }
        set png [file normalize $value]
    }
    if {[catch {main $png} message]} {
        puts stderr "plot_counts: $message"
        exit 1
    }
}
