#!/usr/bin/env tclsh
# usage: tclsh plots/plot_eye.tcl ?-png FILE? ?-corners {tt ss}? ?-rerun 1?
# PRBS7 eyes at the 10 pF node from the prbs bench of signoff/espel.toml, 100 and 150 Mb/s;
# -rerun 0 draws the last runs again

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root plots plot_lib.tcl]
source [file join $root benches prbs_reached.tcl]

set bitrates {100e6 150e6}

# Bit k of the sequence spans phase k to k + 1, with the load's first rising crossing of half
# swing at the start of the first one bit. Two unit intervals are shown, crossings at 0 and 1.
proc fold {times load bitrate t_ref first} {
    set text ""
    set previous ""
    foreach t $times v $load {
        set phase [expr {($t - $t_ref) * $bitrate + $first}]
        if {$phase < 0 || $phase > 127} continue
        set x [expr {fmod($phase + 0.5, 2.0) - 0.5}]
        if {$previous ne "" && $x < $previous} { append text \n }
        append text [format "%.4f %.4f\n" $x $v]
        set previous $x
    }
    if {$text eq ""} { error "no sample inside the sequence" }
    return $text
}

proc eye_run {log} {
    set folder [file dirname $log]
    set text [plot::slurp $log]
    set bitrate [plot::figure $text bitrate_hz]
    set tbits [plot::figure $text tbits_s]
    set vio [plot::figure $text vio_v]
    set reached [plot::figure [plot::slurp $folder/post.log] reached_pct]
    lassign [read_wave $folder/prbs_wave.txt] times dout load
    set t_ref [rising_cross $times $load [expr {$vio / 2.0}] $tbits]
    set first [lsearch -exact [prbs7] 1]
    return [list $bitrate $vio $reached [fold $times $load $bitrate $t_ref $first]]
}

proc main {png corners rerun} {
    global root bitrates
    set panels {}
    foreach corner $corners {
        if {$rerun} {
            set at bitrate=[join $bitrates ,]
            set logs [plot::simulate signoff/espel.toml prbs $corner prbs_$corner 2 $at]
        } else {
            set logs [plot::logs prbs prbs_$corner]
        }
        set found [dict create]
        foreach log $logs {
            lassign [eye_run $log] bitrate vio reached data
            dict set found [expr {round($bitrate / 1e6)}] [list $vio $reached $data]
        }
        foreach bitrate $bitrates {
            set mbps [expr {round($bitrate / 1e6)}]
            if {![dict exists $found $mbps]} { error "no run at $mbps Mb/s at $corner" }
            lassign [dict get $found $mbps] vio reached data
            set path $plot::work/eye_${corner}_$mbps.dat
            plot::spill $path $data
            lappend panels [list $corner $mbps $vio $reached $path]
        }
    }
    draw_eyes $png $panels [llength $corners]
}

proc draw_eyes {png panels rows} {
    global bitrates
    set script "set terminal pngcairo noenhanced size 800,[expr {60 + 260 * $rows}] font \",9\"\nset output \"$png\"\n"
    set title "PRBS7 at the 10 pF node, whole circuit, extracted core, level shifters and driver"
    append script "set multiplot layout $rows,[llength $bitrates] title \"$title\"\n"
    append script {
set xrange [-0.5:1.5]
set xtics 0.5
set grid
set key off
set xlabel "time (UI)"
set ylabel "V"
}
    foreach panel $panels {
        lassign $panel corner mbps vio reached path
        append script "set title \"$corner, VDDIO [format %.1f $vio] V, $mbps Mb/s, least reach [format %.2f $reached] %\"\n"
        append script "set yrange \[-0.2:[expr {$vio + 0.3}]\]\n"
        append script "plot \"$path\" using 1:2 with lines lw 1 lc rgb \"#801f5fa8\", "
        append script "[expr {0.1 * $vio}] with lines dt 2 lc rgb \"#c0392b\", [expr {0.9 * $vio}] with lines dt 2 lc rgb \"#c0392b\"\n"
    }
    append script "unset multiplot\n"
    plot::draw prbs7_eye $script $png
}

if {[info script] eq $argv0} {
    set png $root/doc/prbs7_eye.png
    set corners {tt ss}
    set rerun 1
    foreach {key value} $argv {
        switch -- $key {
            -png { set png [file normalize $value] }
            -corners { set corners $value }
            -rerun { set rerun [string is true -strict $value] }
            default { puts stderr "plot_eye: unknown option $key"; exit 1 }
        }
    }
    if {[catch {main $png $corners $rerun} message]} {
        puts stderr "plot_eye: $message"
        exit 1
    }
}
