#!/usr/bin/env tclsh
# usage: tclsh sweeps/ranges.tcl ?-jobs N? ?-simulate all|variants|none?
# The top bench at the ends of the VREF and CLK ranges that the datasheet gives, at the conditions
# of least margin. Each condition runs once under signoff sim as it stands, and the deck that signoff
# wrote is then run again by ngspice with VREF or the CLK period changed. Writes doc/ranges.csv.
# -simulate variants reuses the signoff runs of an earlier call, and none simulates nothing.

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/benches/lib.tcl
array set opt {-jobs 4 -simulate all}
array set opt $argv

# {corner temp vddio what}: the row of least margin that each condition holds
set conditions {
    {ss -40 3.0 accumulator_low}
    {ss 105 3.0 ready_time}
    {fs 105 3.6 "edge_rate, slowest edge"}
    {ff -40 3.0 "edge_rate, fastest edge"}
}

# {name vref clk_mhz}
set variants {
    {vref_min 0.54 20}
    {vref_max 0.56 20}
    {clk_min 0.55 16}
    {clk_max 0.55 24}
}
set names {ncode pcode count_n count_p ready_us rise_vns fall_vns acc_min_v acc_max_v faults}

proc figures {text} {
    set values [dict create]
    foreach {- name value} [regexp -all -line -inline {^(\w+)\s+=\s+(\S+)} $text] {
        dict set values $name $value
    }
    return $values
}

# the deck as signoff wrote it, with one reference level and one clock period
proc variant {deck vref clk_mhz} {
    set period [expr {1000.0 / $clk_mhz}]
    set half [format %.4gn [expr {$period / 2.0}]]
    set high [format %.4gn [expr {$period / 2.0 - 0.2}]]
    set rules [list \
        {^\.param vref=0\.55$} ".param vref=$vref" \
        {pulse\(0 \{vdd\} 0\.4u 200p 200p 24\.8n 50n\)} "pulse(0 {vdd} 0.4u 200p 200p $high [format %.4gn $period])" \
        {/ 25n\)} "/ $half)"]
    foreach {pattern replacement} $rules {
        if {[regsub -all -line $pattern $deck $replacement deck] == 0} {
            error "the top deck has no match for $pattern"
        }
    }
    return $deck
}

cd $root
set work $root/build/ranges
set started {}
foreach condition $conditions {
    lassign $condition corner temp vddio
    set out ${corner}_${temp}_$vddio
    if {$opt(-simulate) ne "all"} continue
    file delete -force $work/$out
    lappend started [open "|signoff sim signoff/espel.toml top --corner $corner --at temp=$temp --at vddio=$vddio --out build/ranges/$out 2>@1"]
}
foreach channel $started {
    set output [read $channel]
    if {[catch {close $channel}]} { error "signoff sim failed: [string range $output end-600 end]" }
}

# the variants, a few at a time
set queue {}
foreach condition $conditions {
    lassign $condition corner temp vddio
    set out ${corner}_${temp}_$vddio
    set folders [glob -nocomplain -types d $work/$out/spec/top/*]
    if {[llength $folders] != 1} { error "$out: [llength $folders] run folders of the top bench" }
    set base [lindex $folders 0]
    foreach entry $variants {
        lassign $entry name vref clk
        set folder $work/$out/$name
        lappend queue $folder
        if {$opt(-simulate) eq "none"} continue
        file delete -force $folder
        file copy $base $folder
        spill $folder/run.sp [variant [slurp $base/run.sp] $vref $clk]
    }
}
if {$opt(-simulate) ne "none"} {
    set running {}
    foreach folder $queue {
        while {[llength $running] >= $opt(-jobs)} {
            set channel [lindex $running 0]
            set running [lrange $running 1 end]
            read $channel
            catch {close $channel}
        }
        # the kit's compiled models load from the start-up file that signoff wrote for the condition
        set init [file join [file dirname $folder] spice]
        lappend running [open "|sh -c {cd '$folder' && SPICE_USERINIT_DIR='$init' exec ngspice -b run.sp > run.log 2>&1}"]
    }
    foreach channel $running {
        read $channel
        catch {close $channel}
    }
}

set rows {}
foreach condition $conditions {
    lassign $condition corner temp vddio what
    set out ${corner}_${temp}_$vddio
    set base [lindex [glob -types d $work/$out/spec/top/*] 0]
    foreach entry [linsert $variants 0 {nominal 0.55 20}] {
        lassign $entry name vref clk
        set folder [expr {$name eq "nominal" ? $base : "$work/$out/$name"}]
        set values [figures [slurp $folder/run.log]]
        set row [list $corner $temp $vddio $name $vref $clk]
        foreach figure $names {
            if {![dict exists $values $figure] || ![string is double -strict [dict get $values $figure]]} {
                error "$folder: no $figure in run.log"
            }
            lappend row [dict get $values $figure]
        }
        lappend rows [join $row ,]
        puts [format "%-3s %4s C %s V  %-8s vref %.2f clk %2d MHz  codes %.0f %.0f  counts %.0f %.0f  ready %.3f us  rise %.3f fall %.3f V/ns  acc %.3f to %.3f V  faults %.0f  (%s)" \
            $corner $temp $vddio $name $vref $clk {*}[lmap value [lrange $row 6 end] {expr {double($value)}}] $what]
    }
}
spill $root/doc/ranges.csv "# generated by sweeps/ranges.tcl: top bench at the ends of the VREF and CLK ranges\ncorner,temp,vddio,run,vref,clk_mhz,[join $names ,]\n[join $rows \n]"
puts "written doc/ranges.csv"
