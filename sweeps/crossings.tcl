#!/usr/bin/env tclsh
# usage: tclsh sweeps/crossings.tcl ?-jobs 3? ?-blocks {driver comparator core order}?
#        tclsh sweeps/crossings.tcl bench BLOCK PASSIVES   (run by signoff as a command bench)

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build crossings]
source [file join $root benches lib.tcl]

# crossing: signoff corner, --at values, passive corner put in its header (keep: the corner's own)
set crossings {
    ss_cold {ss {} keep}
    ff_hot_low {ff {vdd=1.08 vddio=3.0} typ}
    ff_wcs {ff {} wcs}
    ss_bcs {ss {} bcs}
}

# block: deck, cells, figures
set blocks {
    driver {benches/driver.sp {espel_ls espel_drv}
        {rise_vns_4 fall_vns_4 rise_vns_0 fall_vns_0 rise_vns_7 fall_vns_7}}
    comparator {benches/offset.sp espel_comp offset_mv}
    core {benches/startup.sp {espel_core espel_ls} {settle_ns vs_margin_mv vs_n_v vs_p_v}}
    order {benches/order_bench.tcl espel_core
        {violations ncode_tt ncode_ss ncode_ff ncode_sf ncode_fs pcode_tt pcode_ss pcode_ff pcode_sf pcode_fs}}
}
set codes {4 0 7}
set order_crossings {ff_wcs ss_bcs}

# header: passive sections to another corner, and every section to its mismatch library
proc rewrite {header passives mismatch} {
    set lines {}
    set found {}
    foreach line [split $header \n] {
        if {[regexp {corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+([a-z]+)_([a-z]+)\s*$} $line -> library kind corner]} {
            if {$kind ne "mos" && $passives ne "keep"} {
                set corner $passives
            }
            set section ${kind}_$corner
            if {$mismatch} {
                append section _mismatch
            }
            regsub {\S+\s*$} [string trimright $line] $section line
            lappend found $library
        }
        lappend lines $line
    }
    if {[lsort $found] ne {CAP HBT MOShv MOSlv RES}} {
        error "header has corner sections [lsort $found], not MOSlv, MOShv, RES, CAP and HBT"
    }
    if {![regexp -line {^\.option seed=\d+} $header]} {
        error "header sets no seed"
    }
    set note "* crossing: passives $passives[expr {$mismatch ? ", mismatch" : ""}]"
    return [join [linsert $lines 1 $note] \n]
}

# command bench, run by signoff at one corner
proc bench {block passives} {
    global env blocks codes processes
    lassign [dict get $blocks $block] deck - figures
    set dir $env(SIGNOFF_DIR)
    set netlist $env(SIGNOFF_NETLIST)
    set header [slurp $env(SIGNOFF_HEADER)]

    switch $block {
        driver {
            set header [rewrite $header $passives 0]
            foreach code $codes {
                set log [simulate $dir/code_$code [compose $deck $header $netlist $code]]
                foreach edge {rise fall} {
                    puts "${edge}_vns_$code = [figure $log ${edge}_vns]"
                }
            }
        }
        comparator {
            # one mismatch draw, at the seed of signoff's first sample
            set header [rewrite $header $passives 1]
            set log [simulate $dir/run [compose $deck $header $netlist]]
            puts "offset_mv = [figure $log offset_mv]"
        }
        core {
            # the extracted core is flat, so its inner nets carry the instance path in their names
            set header [rewrite $header $passives 0]
            set text [string map {xcore.xndet.vs xcore.xndet_vs xcore.xpdet.vs xcore.xpdet_vs} [compose $deck $header $netlist]]
            set log [simulate $dir/run $text]
            foreach name $figures {
                puts "$name = [figure $log $name]"
            }
        }
        order {
            # the order bench's own decks, one process at a time
            uplevel #0 [list source [file join $::root $deck]]
            set header [rewrite $header $passives 0]
            set found [dict create]
            foreach process $processes {
                set log [simulate $dir/$process [deck $process [header_for $header $process] $netlist]]
                if {![regexp -line {^codes\s+(\S+)\s+(\S+)\s+(\S+)} $log -> ncode pcode ready]
                        || ![string is double -strict $ready] || $ready <= 0} {
                    error "no codes or no ready at $process"
                }
                dict set found n,$process [expr {int($ncode)}]
                dict set found p,$process [expr {int($pcode)}]
            }
            puts "violations = [violations $found]"
            foreach side {n p} {
                foreach process $processes {
                    puts "${side}code_$process = [dict get $found $side,$process]"
                }
            }
        }
    }
}

# limits of the rows, from the configuration and the file it includes
proc limits {} {
    global root
    set rows [dict create]
    foreach file {signoff/espel.limits.toml signoff/espel.toml} {
        set name ""
        foreach line [split [slurp [file join $root $file]] \n] {
            if {[string match {\[\[*} $line]} {
                set name ""
            } elseif {[regexp {^name = "(\S+)"} $line -> value]} {
                set name $value
            } elseif {$name ne "" && [regexp {^(min|max) = (\S+)} $line -> key value]} {
                dict set rows $name $key $value
            }
        }
    }
    return $rows
}

# status of one line: failed, miss, met, or ran where no row's limit applies
proc judge {block values} {
    global limits
    if {[dict exists $values failed]} {
        return failed
    }
    switch $block {
        driver {
            # the window is reachable when code 0 is not too fast and code 7 not too slow
            set row [dict get $limits edge_rate]
            foreach edge {rise fall} {
                if {[dict get $values ${edge}_vns_0] > [dict get $row max]
                        || [dict get $values ${edge}_vns_7] < [dict get $row min]} {
                    return miss
                }
            }
            return met
        }
        comparator {
            return ran
        }
        core {
            if {[dict get $values settle_ns] > [dict get $limits detector_startup max]
                    || [dict get $values vs_margin_mv] < [dict get $limits stack_headroom min]} {
                return miss
            }
            return met
        }
        order {
            if {[dict get $values violations] > [dict get $limits codes_ordered max]} {
                return miss
            }
            return met
        }
    }
}

proc config {} {
    global work blocks crossings
    set text "include = \"signoff/espel.toml\"\n"
    set kinds [lsort -unique [lmap entry [dict values $crossings] {lindex $entry 2}]]
    foreach {block entry} $blocks {
        lassign $entry - cells
        foreach passives $kinds {
            append text "\n\[\[bench\]\]\nname = \"${block}_$passives\"\n"
            append text "command = \"tclsh sweeps/crossings.tcl bench $block $passives\"\n"
            if {[llength $cells]} {
                append text "cell = \[\"[join $cells {", "}]\"\]\n"
            }
            append text "minutes = 20\n"
        }
    }
    file mkdir $work
    spill [file join $work crossings.toml] $text
}

proc launch {} {
    global queue running jobs work crossings
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue job]
        lassign $job block crossing
        lassign [dict get $crossings $crossing] corner at passives
        set command [list signoff sim build/crossings/crossings.toml ${block}_$passives --corner $corner -j 1 \
            --out build/crossings/$block/$crossing]
        foreach value $at {
            lappend command --at $value
        }
        set pipe [open "|$command 2>@1" r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list collect $pipe $job "" [clock seconds]]
        incr running
    }
}

proc collect {pipe job text start} {
    global running results work blocks
    append text [read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list collect $pipe $job $text $start]
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    lassign $job block crossing
    set values [dict create]
    set logs [glob -nocomplain $work/$block/$crossing/spec/*/*/command.log]
    set log [expr {[llength $logs] == 1 ? [slurp [lindex $logs 0]] : ""}]
    foreach name [lindex [dict get $blocks $block] 2] {
        if {[catch {figure $log $name} value]} {
            dict set values failed 1
            set value failed
        }
        dict set values $name $value
    }
    if {$status} {
        dict set values failed 1
        spill $work/$block/$crossing/signoff.log $text
    }
    dict set values seconds [expr {[clock seconds] - $start}]
    dict set results $job $values
    puts stderr "done $block at $crossing"
    incr running -1
    if {$running == 0 && [llength $::queue] == 0} {
        set ::done 1
    } else {
        launch
    }
}

proc main {argv} {
    global blocks crossings order_crossings queue running jobs results limits
    set jobs 3
    set chosen [dict keys $blocks]
    foreach {key value} $argv {
        switch -- $key {
            -jobs { set jobs [expr {min(max($value, 1), 3)}] }
            -blocks { set chosen $value }
            default { error "unknown option $key" }
        }
    }
    set limits [limits]
    config

    # driver and comparator first, the core and its order bench last
    set queue {}
    foreach block [dict keys $blocks] {
        if {$block ni $chosen} {
            continue
        }
        foreach crossing [expr {$block eq "order" ? $order_crossings : [dict keys $crossings]}] {
            lappend queue [list $block $crossing]
        }
    }
    set lines $queue

    set running 0
    set results [dict create]
    launch
    vwait ::done

    set failures 0
    puts [format "%-10s %-10s %-6s %5s  %s" block crossing status s figures]
    foreach job $lines {
        lassign $job block crossing
        set values [dict get $results $job]
        set status [judge $block $values]
        if {$status in {failed miss}} {
            incr failures
        }
        set shown {}
        foreach name [lindex [dict get $blocks $block] 2] {
            set value [dict get $values $name]
            if {[string is double -strict $value]} {
                set value [format %.4g $value]
            }
            lappend shown $name=$value
        }
        puts [format "%-10s %-10s %-6s %5d  %s" $block $crossing $status [dict get $values seconds] [join $shown " "]]
    }
    foreach job $lines {
        lassign $job block crossing
        if {[dict exists $results $job failed]} {
            puts "$block at $crossing failed, see build/crossings/$block/$crossing"
        }
    }
    return $failures
}

if {[info script] eq $argv0} {
    if {[lindex $argv 0] eq "bench"} {
        if {[catch {bench {*}[lrange $argv 1 end]} message]} {
            puts "crossings: $message"
            exit 1
        }
        exit 0
    }
    exit [expr {[main $argv] ? 1 : 0}]
}
