# procs shared by the plot scripts: generated csv files, signoff runs of the plot decks, gnuplot

namespace eval plot {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable work [file join $root build plots]
}

proc plot::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc plot::spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a generated csv: a comment line that says where it came from, a header, then rows of as many fields
proc plot::read_csv {path} {
    set lines [split [string trim [plot::slurp $path]] \n]
    if {![string match "#*" [lindex $lines 0]]} {
        error "$path does not say what generated it"
    }
    set names [split [string trim [lindex $lines 1]] ,]
    if {[llength $names] < 2} { error "$path has no header" }
    set rows {}
    foreach line [lrange $lines 2 end] {
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $names]} {
            error "$path: a row has [llength $fields] fields, expected [llength $names]"
        }
        set row [dict create]
        foreach name $names field $fields { dict set row $name $field }
        lappend rows $row
    }
    if {[llength $rows] == 0} { error "$path has no rows" }
    return $rows
}

# the one row that matches every key and value given; numbers compare as numbers
proc plot::find_row {rows args} {
    set found {}
    foreach row $rows {
        set match 1
        foreach {key value} $args {
            if {![dict exists $row $key]} { error "no column $key" }
            set field [dict get $row $key]
            if {[string is double -strict $field] && [string is double -strict $value]} {
                if {$field != $value} { set match 0 }
            } elseif {$field ne $value} {
                set match 0
            }
        }
        if {$match} { lappend found $row }
    }
    if {[llength $found] != 1} { error "[llength $found] rows match $args" }
    return [lindex $found 0]
}

# a number from a row, or an error that names the column
proc plot::number {row key} {
    if {![dict exists $row $key]} { error "no column $key" }
    set value [dict get $row $key]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        error "$key is not a number: $value"
    }
    return $value
}

# signoff's espel configuration with the plot decks added as benches
proc plot::config {} {
    variable work
    set text "include = \"signoff/espel.toml\"\n"
    foreach {name deck} {wake benches/plot_wake.sp vth benches/plot_vth.sp} {
        append text "\n\[\[bench\]\]\nname = \"$name\"\ndeck = \"$deck\"\nminutes = 30\n"
    }
    plot::spill [file join $work plots.toml] $text
    return build/plots/plots.toml
}

# CPU seconds of every child that this process has waited for (Linux, 100 ticks a second)
proc plot::children_cpu {} {
    set text [plot::slurp /proc/[pid]/stat]
    set fields [split [string trim [string range $text [expr {[string last ) $text] + 2}] end]]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# one signoff sim in its own folder under build/plots; returns the run logs it left
proc plot::simulate {config bench corner folder jobs args} {
    variable root
    variable work
    set out [file join $work $folder]
    file delete -force $out
    set command [list signoff sim $config $bench --corner $corner -j $jobs --out build/plots/$folder]
    foreach value $args { lappend command --at $value }
    puts stderr "running $bench at $corner $args"
    set started [clock milliseconds]
    set cpu [plot::children_cpu]
    set status [catch {exec sh -c "cd '$root' && exec [join $command] > '$out.log' 2>&1"}]
    puts stderr [format "%s at %s: %.0f s wall, %.0f s CPU, %d jobs" $bench $corner \
        [expr {([clock milliseconds] - $started) / 1000.0}] [expr {[plot::children_cpu] - $cpu}] $jobs]
    if {$status} { error "signoff sim failed, see build/plots/$folder.log" }
    return [plot::logs $bench $folder]
}

# run logs of an earlier plot::simulate, checked as it checks them
proc plot::logs {bench folder} {
    variable work
    set logs [lsort [glob -nocomplain [file join $work $folder spec $bench * run.log]]]
    if {[llength $logs] == 0} { error "no run log under build/plots/$folder" }
    foreach log $logs {
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted} [plot::slurp $log]]} {
            error "a run failed, see $log"
        }
    }
    return $logs
}

# "name = value" from a run log
proc plot::figure {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no $name in the run log"
    }
    return $value
}

# gnuplot input kept beside the run, the png written to doc/
proc plot::draw {name script png} {
    variable work
    set input [file join $work $name.gp]
    plot::spill $input $script
    file delete -force $png
    if {[catch {exec gnuplot $input 2>@1} message]} { error "gnuplot: $message" }
    if {![file exists $png] || [file size $png] == 0} { error "gnuplot wrote no $png" }
    puts "wrote $png ([expr {[file size $png] / 1024}] kB)"
}
