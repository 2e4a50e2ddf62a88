#!/usr/bin/env tclsh
# usage: tclsh plots/rx_spread.tcl ?-report FILE? ?-csv FILE? ?-png FILE? ?-rerun 1?
# receiver thresholds at the 20 sign-off conditions, with the tt codes held (rx bench) and with the
# codes that the top bench detected in a signoff run of signoff/espel.toml; -rerun 0 reads the
# last rx runs again

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root plots plot_lib.tcl]
package require json

set processes {tt ss ff sf fs}
set temps {-40 105}
set vddios {3.0 3.6}
set held_codes {2 3}
set limits {rise {0.55 0.65} fall {0.35 0.45}}

proc key {process temp vddio} {
    return [format "%s %d %.1f" $process [expr {round($temp)}] $vddio]
}

proc conditions {} {
    global processes temps vddios
    set keys {}
    foreach process $processes {
        foreach temp $temps {
            foreach vddio $vddios { lappend keys [key $process $temp $vddio] }
        }
    }
    return $keys
}

proc relative {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

# held codes: the rx bench at every corner, both temperature and VDDIO ends

proc held_thresholds {rerun} {
    global processes temps vddios held_codes
    lassign $held_codes ncode pcode
    set found [dict create]
    file mkdir $plot::work
    foreach process $processes {
        set folder rx_held_$process
        if {$rerun} {
            set logs [plot::simulate signoff/espel.toml rx $process $folder 2 \
                ncode=$ncode pcode=$pcode temp=[join $temps ,] vddio=[join $vddios ,]]
        } else {
            set logs [plot::logs rx $folder]
        }
        set pattern "^${process}_ncode_${ncode}(\\.0+)?_pcode_${pcode}(\\.0+)?_temp_(-?\[0-9.\]+)_vddio_(\[0-9.\]+)\$"
        foreach log $logs {
            set name [file tail [file dirname $log]]
            if {![regexp $pattern $name -> - - temp vddio]} {
                error "run folder $name is not at $process with Ncode $ncode and Pcode $pcode"
            }
            set text [plot::slurp $log]
            set rise [log_figure $text vt_rise_frac $log]
            set fall [log_figure $text vt_fall_frac $log]
            dict set found [key $process $temp $vddio] [list $rise $fall]
        }
    }
    foreach condition [conditions] {
        if {![dict exists $found $condition]} { error "no rx run at $condition" }
    }
    return $found
}

# detected codes: the report of a signoff run, its values.csv and the top bench's run logs beside it

proc report_run {report} {
    if {![file exists $report]} {
        error "no sign-off report at [relative $report]; run signoff run signoff/espel.toml, or set REPORT to the report.json of such a run"
    }
    set data [json::json2dict [plot::slurp $report]]
    foreach field {name verdict inputs} {
        if {![dict exists $data $field]} { error "[relative $report] has no $field" }
    }
    if {[dict get $data name] ne "espel"} {
        error "[relative $report] is the report of [dict get $data name], not of signoff/espel.toml"
    }
    return $data
}

# the report's tracked input files against this tree and its commit
# Built files (build/) are left out, because two builds of the same layout script give GDS files
# that differ.
proc report_inputs {data} {
    global root
    package require sha256
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { error "no git commit in $root" }
    set tracked [split [exec git -C $root ls-files -- {*}[dict keys [dict get $data inputs]]] \n]
    set differ {}
    foreach path $tracked {
        set file [file join $root $path]
        if {![file isfile $file] || [sha2::sha256 -hex -file $file] ne [dict get $data inputs $path]} {
            lappend differ $path
        }
    }
    foreach line [split [exec git -C $root status --porcelain -- {*}$tracked] \n] {
        set path [lindex $line end]
        if {$path ne "" && $path ni $differ} { lappend differ $path }
    }
    return [list $commit $differ]
}

# a figure of a run log that must be a number
proc log_figure {text name log} {
    if {[catch {plot::figure $text $name} value] || [string match -nocase *nan* $value]} {
        error "no number $name in [relative $log]"
    }
    return $value
}

proc detected {report} {
    set values [file join [file dirname $report] spec values.csv]
    if {![file exists $values]} { error "no [relative $values] beside the report" }
    set lines [split [string trim [plot::slurp $values]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "[relative $values] has an unknown header" }

    set found [dict create]
    foreach line [lrange $lines 1 end] {
        # other rows may quote a condition that holds commas, so only the two rows are split
        switch -- [lindex [split $line ,] 0] {
            rx_threshold_rise { set edge rise }
            rx_threshold_fall { set edge fall }
            default continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5} { error "[relative $values]: unread line $line" }
        lassign $fields row where value unit netlist
        if {![regexp {^(\w+) temp=(-?[0-9.]+) vddio=([0-9.]+)$} $where -> process temp vddio]} {
            error "[relative $values]: unread condition $where of $row"
        }
        if {![string is double -strict $value]} { error "[relative $values]: $row at $where is $value" }
        dict set found [key $process $temp $vddio] $edge $value
    }

    # codes from the top bench's own logs, in folders that signoff names after the condition
    set logs [dict create]
    foreach log [glob -nocomplain [file join [file dirname $report] spec top * run.log]] {
        set name [file tail [file dirname $log]]
        if {[regexp {^(\w+)_temp_(-?[0-9.]+)_vddio_([0-9.]+)$} $name -> process temp vddio]} {
            dict set logs [key $process $temp $vddio] $log
        }
    }
    foreach condition [conditions] {
        lassign $condition process temp vddio
        set where "$process, $temp C, VDDIO $vddio V"
        foreach edge {rise fall} {
            if {![dict exists $found $condition $edge]} { error "the report has no rx_threshold_$edge at $where" }
        }
        if {![dict exists $logs $condition]} { error "no top bench log at $where beside the report" }
        set log [dict get $logs $condition]
        set text [plot::slurp $log]
        set ncode [log_figure $text ncode $log]
        set pcode [log_figure $text pcode $log]
        dict set found $condition codes [list [expr {round($ncode)}] [expr {round($pcode)}]]
    }
    return $found
}

# csv and plot

proc write_csv {path held found source report} {
    set text "# generated by make rx-spread (tclsh plots/rx_spread.tcl -report [relative $report]); $source\n"
    append text "process,temp,vddio,ncode,pcode,vt_rise_held,vt_fall_held,vt_rise_detected,vt_fall_detected\n"
    foreach condition [conditions] {
        lassign $condition process temp vddio
        lassign [dict get $held $condition] rise fall
        set row [dict get $found $condition]
        append text [join [list $process $temp $vddio {*}[dict get $row codes] \
            [format %.4f $rise] [format %.4f $fall] \
            [format %.4f [dict get $row rise]] [format %.4f [dict get $row fall]]] ,]\n
    }
    plot::spill $path $text
    puts "wrote $path"
}

proc spread {rows column} {
    set values {}
    foreach row $rows { lappend values [plot::number $row $column] }
    set values [lsort -real $values]
    return [list [lindex $values 0] [lindex $values end]]
}

proc draw {csv png run} {
    global processes limits held_codes
    set rows [plot::read_csv $csv]
    set data [file join $plot::work rx_spread.dat]
    set text ""
    set tics {}
    set index 0
    set values {}
    foreach row $rows {
        incr index
        set thresholds [lmap column {vt_rise_held vt_fall_held vt_rise_detected vt_fall_detected} {
            plot::number $row $column
        }]
        append text [join [list $index {*}$thresholds] " "]\n
        lappend values {*}$thresholds
        lappend tics "\"[dict get $row temp] C, [dict get $row vddio] V\" $index"
    }
    plot::spill $data $text

    # the range widens to show a threshold far off its band, such as the top bench's sentinel
    set values [lsort -real $values]
    set bottom [expr {min(0.3, floor(([lindex $values 0] - 0.03) * 20) / 20.0)}]
    set top [expr {max(0.75, ceil(([lindex $values end] + 0.03) * 20) / 20.0)}]
    set labels ""
    set index 0
    foreach row $rows {
        incr index
        append labels "set label \"[dict get $row ncode]/[dict get $row pcode]\" at $index,[expr {$bottom + 0.015}] center font \",7\"\n"
    }

    lassign $held_codes ncode pcode
    set title "receiver thresholds at the 20 sign-off conditions, schematic receiver, detected Ncode/Pcode at the foot"
    append title "\\nheld: Ncode $ncode, Pcode $pcode in the rx bench. detected: top bench of the\\n$run"
    set script "set terminal pngcairo noenhanced size 800,500 font \",9\"\nset output \"$png\"\n"
    append script "set title \"$title\" font \",8\"\n"
    append script "set xrange \[0.5:[expr {$index + 0.5}]\]\nset yrange \[$bottom:$top\]\n"
    append script "set xtics rotate by 90 right font \",7\" ([join $tics {, }])\n"
    append script "set ytics [expr {$top - $bottom > 0.6 ? 0.1 : 0.05}]\n"
    append script {
set grid ytics
set ylabel "threshold (share of VDDIO)"
set bmargin 7
set key outside top center horizontal font ",8"
}
    foreach edge {rise fall} {
        lassign [dict get $limits $edge] low high
        append script "set object rect from graph 0, first $low to graph 1, first $high fc rgb \"#e3ecd9\" fs solid noborder behind\n"
    }
    set count [llength $rows]
    set group [expr {$count / [llength $processes]}]
    foreach process $processes {
        set left [expr {[lsearch $processes $process] * $group + 0.5}]
        if {$left > 0.5} {
            append script "set arrow from $left, graph 0 to $left, graph 1 nohead lc rgb \"#808080\"\n"
        }
        append script "set label \"$process\" at [expr {$left + $group / 2.0}],[expr {$top - 0.025}] center font \",9\"\n"
    }
    append script $labels
    append script "plot \"$data\" using 1:2 with points pt 8 ps 1.2 lc rgb \"#c0392b\" title \"rising, held\", "
    append script "\"$data\" using 1:4 with points pt 9 ps 1.2 lc rgb \"#c0392b\" title \"rising, detected\", "
    append script "\"$data\" using 1:3 with points pt 10 ps 1.2 lc rgb \"#1f5fa8\" title \"falling, held\", "
    append script "\"$data\" using 1:5 with points pt 11 ps 1.2 lc rgb \"#1f5fa8\" title \"falling, detected\"\n"
    plot::draw rx_spread $script $png

    foreach column {vt_rise_held vt_rise_detected vt_fall_held vt_fall_detected} {
        lassign [spread $rows $column] low high
        puts [format "%-17s %.3f to %.3f, spread %.3f VDDIO" $column $low $high [expr {$high - $low}]]
    }
}

proc main {report csv png rerun} {
    global held_codes
    if {[auto_execok gnuplot] eq ""} { error "no gnuplot; install the Debian package gnuplot-nox" }

    # the report first, so that a missing one fails before twenty runs
    set data [report_run $report]
    set found [detected $report]
    lassign [report_inputs $data] commit differ
    if {[llength $differ] == 0} {
        set inputs "tracked inputs as at commit $commit"
    } else {
        set inputs "[llength $differ] tracked inputs differ from commit $commit"
    }
    set run "signoff run of signoff/espel.toml, [relative $report], verdict [dict get $data verdict], $inputs"

    set held [held_thresholds $rerun]
    lassign $held_codes ncode pcode
    set source "held codes (Ncode $ncode, Pcode $pcode) from the rx bench, schematic receiver with extracted code level shifters;"
    append source " detected codes from the top bench, extracted core, level shifters and driver with the schematic receiver,"
    append source " of the $run; thresholds as a share of VDDIO"
    write_csv $csv $held $found $source $report
    if {[llength $differ]} { puts "inputs that differ from this tree: [join $differ {, }]" }
    draw $csv $png $run
}

if {[info script] eq $argv0} {
    set report $root/build/signoff/espel/report.json
    set csv $root/doc/rx_spread.csv
    set png $root/doc/rx_spread.png
    set rerun 1
    foreach {key value} $argv {
        switch -- $key {
            -report { set report [file normalize $value] }
            -csv { set csv [file normalize $value] }
            -png { set png [file normalize $value] }
            -rerun { set rerun [string is true -strict $value] }
            default { puts stderr "rx_spread: unknown option $key"; exit 1 }
        }
    }
    if {[catch {main $report $csv $png $rerun} message]} {
        puts stderr "rx_spread: $message"
        exit 1
    }
}
