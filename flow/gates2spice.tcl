#!/usr/bin/env tclsh
# usage: tclsh flow/gates2spice.tcl ?-spef parasitics.spef -wire NET ...? ?netlist.v? ?netlist.spice?
# Turns the synthesised or routed espel_ctrl into a SPICE subcircuit of sg13g2 standard cells.
# Each -wire NET adds the net's total capacitance from the SPEF file as a capacitor to VSS.
# Any cell, pin, net or statement that cannot be mapped stops the script with exit code 1.

set root [file dirname [file dirname [file normalize [info script]]]]
set verilog_file [file join $root build synth espel_ctrl.v]
set spice_file   [file join $root build synth espel_ctrl.spice]
set usage "usage: gates2spice.tcl ?-spef parasitics.spef -wire NET ...? ?netlist.v? ?netlist.spice?"

set spef_file ""
set wire_nets {}
set files {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {$argument in {-spef -wire}} {
        if {$index + 1 >= [llength $argv]} {
            puts stderr $usage
            exit 1
        }
        set value [lindex $argv [incr index]]
        if {$argument eq "-spef"} { set spef_file [file normalize $value] } else { lappend wire_nets $value }
    } else {
        lappend files $argument
    }
}
if {[llength $files] > 2 || ($spef_file eq "") != ([llength $wire_nets] == 0)} {
    puts stderr $usage
    exit 1
}
if {[llength $files] >= 1} { set verilog_file [file normalize [lindex $files 0]] }
if {[llength $files] >= 2} { set spice_file   [file normalize [lindex $files 1]] }

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 1
}
set kit         [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set kit_spice   [file join $kit spice sg13g2_stdcell.spice]
set kit_liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]

set subckt_name espel_ctrl
set subckt_ports {clk pd resetb cmpn cmpp gclk det_en hold clr share cnt_en ready
                  ncode2 ncode1 ncode0 pcode2 pcode1 pcode0 VDD VSS}
set supplies {VDD VSS}

proc die {message} {
    puts stderr "gates2spice: $message"
    exit 1
}

proc is_number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

proc slurp {path} {
    if {[catch {open $path r} channel]} { die "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

# kit subcircuits and their port order
set text [string map [list "\n+" " "] [slurp $kit_spice]]
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
        set pin_order($cell) [regexp -all -inline {\S+} $ports]
    }
}

# pin directions from the Liberty file
set cell ""
set pin ""
foreach line [split [slurp $kit_liberty] \n] {
    if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> cell]} {
        set pin ""
    } elseif {[regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> pin]} {
    } elseif {$pin ne "" && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction]} {
        set pin_direction($cell,$pin) $direction
    }
}

# Verilog, comments removed and escaped identifiers made plain
set text [slurp $verilog_file]
regsub -all {/\*.*?\*/} $text { } text
regsub -all {//[^\n]*} $text { } text
set plain ""
while {[regexp -indices {\\(\S+)} $text whole name]} {
    append plain [string range $text 0 [expr {[lindex $whole 0] - 1}]]
    set identifier [string range $text {*}$name]
    regsub -all {[^A-Za-z0-9_]} $identifier _ identifier
    append plain "${identifier} "
    set text [string range $text [expr {[lindex $whole 1] + 1}] end]
}
append plain $text

set statements [split $plain ";"]
set module_ports {}
set instances {}
set aliases {}
set directions [dict create]
set module_seen 0

foreach statement $statements {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq "" || $statement eq "endmodule"} { continue }

    if {[regexp {^module (\w+) ?\((.*)\)$} $statement -> module_name port_text]} {
        if {$module_seen} { die "more than one module in $verilog_file" }
        set module_seen 1
        continue
    }
    if {[regexp {^(input|output|inout|wire) (?:\[(\d+):(\d+)\] )?(.+)$} $statement -> kind msb lsb names]} {
        foreach name [split $names ,] {
            set name [string trim $name]
            if {$kind ne "wire"} {
                dict set directions $name $kind
                if {$msb eq ""} {
                    lappend module_ports $name
                } else {
                    set step [expr {$msb >= $lsb ? -1 : 1}]
                    for {set index $msb} {1} {incr index $step} {
                        lappend module_ports "$name\[$index\]"
                        if {$index == $lsb} { break }
                    }
                }
            }
        }
        continue
    }
    if {[regexp {^assign (\S+) = (\S+)$} $statement -> left right]} {
        lappend aliases $left $right
        continue
    }
    if {[regexp {^(\w+) (\w+) ?\((.*)\)$} $statement -> cell instance pin_text]} {
        set pins [dict create]
        foreach connection [regexp -all -inline {\.\w+ ?\([^()]*\)} $pin_text] {
            regexp {^\.(\w+) ?\((.*)\)$} $connection -> pin net
            dict set pins $pin [string trim $net]
        }
        lappend instances [list $cell $instance $pins]
        continue
    }
    die "cannot read statement: $statement"
}
if {!$module_seen} { die "no module in $verilog_file" }

# SPICE node names: port bits lose their brackets, other bus bits get an underscore
proc node_of {net} {
    global port_node supplies
    if {[info exists port_node($net)]} { return $port_node($net) }
    switch -regexp -- $net {
        {^1'[bh]0$} { return VSS }
        {^1'[bh]1$} { return VDD }
        {^\w+$} {
            if {$net in $supplies} { die "net $net clashes with a supply name" }
            return $net
        }
        {^\w+\[\d+\]$} {
            regexp {^(\w+)\[(\d+)\]$} $net -> name index
            return "${name}_$index"
        }
    }
    die "cannot map net expression '$net'"
}

foreach net $module_ports {
    set port_node($net) [string map {[ "" ] ""} $net]
}
set expected [lsort [lrange $subckt_ports 0 end-2]]
set found    [lsort [lmap net $module_ports {set port_node($net)}]]
if {$expected ne $found} {
    die "module ports {$found} do not match the subcircuit ports {$expected}"
}

# assigns join nets, and two ports must never be joined
proc find {node} {
    global parent
    while {[info exists parent($node)] && $parent($node) ne $node} { set node $parent($node) }
    return $node
}
set port_nodes [concat [lmap net $module_ports {set port_node($net)}] $supplies]
foreach {left right} $aliases {
    set a [find [node_of $left]]
    set b [find [node_of $right]]
    if {$a eq $b} { continue }
    set a_port [expr {$a in $port_nodes}]
    set b_port [expr {$b in $port_nodes}]
    if {$a_port && $b_port} { die "assign $left = $right would short two ports" }
    if {$a_port} { set parent($b) $a } else { set parent($a) $b }
}

# instances
set lines {}
set used_nodes [dict create]
foreach entry $instances {
    lassign $entry cell instance pins
    if {![info exists pin_order($cell)]} { die "cell $cell of $instance is not in $kit_spice" }
    set nodes {}
    foreach pin $pin_order($cell) {
        if {$pin in $supplies} {
            lappend nodes $pin
            continue
        }
        if {![info exists pin_direction($cell,$pin)]} { die "pin $pin of $cell has no Liberty direction" }
        if {[dict exists $pins $pin] && [dict get $pins $pin] ne ""} {
            set node [find [node_of [dict get $pins $pin]]]
        } elseif {$pin_direction($cell,$pin) eq "output"} {
            set node "${instance}_[string tolower $pin]_open"
        } else {
            die "input $pin of $instance ($cell) is not connected"
        }
        lappend nodes $node
        dict set used_nodes $node 1
    }
    dict for {pin net} $pins {
        if {$pin ni $pin_order($cell)} { die "pin $pin of $instance is not a port of $cell" }
    }
    lappend lines "x$instance [join $nodes] $cell"
}
foreach node [lrange $subckt_ports 0 end-2] {
    if {![dict exists $used_nodes [find $node]] && [find $node] eq $node} {
        die "port $node is not connected to any cell"
    }
}

# wire loads
# The SPEF total of a net is its wire capacitance, the cells' own pin capacitance being in their
# transistors. Escaped names are compared without their backslashes.
proc spef_totals {path nets} {
    set text [slurp $path]
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(\w+)\s*$} $text -> number unit]} { die "no *C_UNIT in $path" }
    set scales {FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6}
    set unit [string toupper $unit]
    if {![is_number $number] || ![dict exists $scales $unit]} {
        die "cannot read the unit '$number $unit' in $path"
    }
    set scale [expr {$number * [dict get $scales $unit]}]

    set section ""
    set names [dict create]
    set totals [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\*([A-Z_]+)\M(.*)$} $line -> keyword rest]} {
            set section $keyword
            if {$keyword ne "D_NET"} { continue }
            if {![regexp {^\s+(\S+)\s+(\S+)$} $rest -> name total] || ![is_number $total]} {
                die "cannot read '$line' in $path"
            }
            if {[dict exists $names $name]} { set name [dict get $names $name] }
            set name [regsub -all {\\(.)} $name {\1}]
            if {$name in $nets} {
                if {[dict exists $totals $name]} { die "net $name given twice in $path" }
                dict set totals $name [expr {$total * $scale}]
            }
        } elseif {$section eq "NAME_MAP" && [regexp {^(\*\d+)\s+(\S+)$} $line -> index name]} {
            dict set names $index $name
        }
    }
    foreach net $nets {
        if {![dict exists $totals $net]} { die "net $net is not in $path" }
    }
    return $totals
}

set wire_lines {}
if {$spef_file ne ""} {
    dict for {net farads} [spef_totals $spef_file $wire_nets] {
        set node [find [node_of $net]]
        if {![dict exists $used_nodes $node]} { die "wire net $net is not in $verilog_file" }
        lappend wire_lines [format "cwire_%s %s VSS %.4g" $node $node $farads]
    }
}

# output
set sources [file tail $verilog_file]
if {$spef_file ne ""} { append sources " and [file tail $spef_file]" }
file mkdir [file dirname $spice_file]
set channel [open $spice_file w]
puts $channel "* generated by flow/gates2spice.tcl from $sources, do not edit"
puts $channel ".subckt $subckt_name [join $subckt_ports]"
foreach line [concat $lines $wire_lines] { puts $channel $line }
puts $channel ".ends $subckt_name"
close $channel
puts "gates2spice: [llength $lines] cells and [llength $wire_lines] wire loads written to $spice_file"
