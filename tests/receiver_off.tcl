#!/usr/bin/env tclsh
# usage: tclsh tests/receiver_off.tcl (make rx-off, outside CI)
# The top bench at tt with the receiver never enabled, in a copy of the tree: every receive figure
# must stay at its sentinel while the run completes, so signoff prints the receive rows as missed
# and the others as met.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib.tcl]
set work [file join $root build rx_off]
set tree [file join $work tree]

# copy of the committed tree, with the build products that the top bench reads
file delete -force $work
file mkdir $tree
exec sh -c "cd '$root' && git ls-files -z | xargs -0 tar cf - | tar xf - -C '$tree'"
exec patch -s -d $tree -p1 < [file join $root tests cases receiver_off.patch]
file mkdir [file join $tree build]
foreach product {layout espel_ctrl.vvp} {
    set source [file join $root build $product]
    if {![file exists $source]} { error "no build/$product: run make all first" }
    file link -symbolic [file join $tree build $product] $source
}

set status [catch {exec sh -c "cd '$tree' && signoff sim signoff/espel.toml top --corner tt --at temp=27 --at vddio=3.3 --out build/top 2>&1"} output]
spill [file join $work signoff.log] $output
puts $output
set logs [glob -nocomplain [file join $tree build top spec top * run.log]]
if {[llength $logs] != 1} { error "no run log of the top bench, see $work/signoff.log" }
set log [slurp [lindex $logs 0]]

# the sentinels: thresholds and hysteresis negative, delays one second
set missed 0
foreach {name sentinel} {rx_vt_rise_frac negative rx_vt_fall_frac negative rx_hyst_frac negative rx_delay_ns large rx_skew_ns large} {
    set value [read_figure $log $name]
    puts [format "%-16s %s" $name $value]
    if {($sentinel eq "negative" && $value >= 0) || ($sentinel eq "large" && $value < 1e8)} {
        puts "$name is not at its sentinel"
        incr missed
    }
}
puts [format "%-16s %s" faults [read_figure $log faults]]
exit [expr {$missed > 0}]
