#!/usr/bin/env tclsh
# usage: tclsh benches/model_bench.tcl (a command bench of signoff/espel.toml, at one corner)
# Block benches at the corner give model/espel_model.sv its parameters, the model runs in Icarus,
# and a short whole-circuit run gives the transistors' counts, codes, edges and receiver
# thresholds to compare.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib.tcl]
source [file join $root benches order_bench.tcl]

# reset, PD and clock as in the order bench's deck, two pad edges, then OE low, IE high and a
# received triangle, in ns
# READY comes at most 1.05 us after PD falls at any corner, so DOUT waits until 1.6 us.
set timeline {reset_ns 300 pd_fall_ns 400 clk_start_ns 50 dout_rise_ns 1600 dout_fall_ns 1630
    oe_fall_ns 1650 rx_start_ns 1680 rx_peak_ns 1980 rx_end_ns 2280 stop_ns 2290}
set core_stop_ns 1600
set vref 0.55

# receiver code pairs, Ncode then Pcode, ascending in the unit ratio (4 + Ncode) / (8 + Pcode)
# The detected codes give 0.44 to 0.78 over the detector sweep, and these pairs 0.36 to 0.91.
# At one ratio the threshold still moves with the total of units, by up to 0.017 VDDIO at tt
# between 0, 0 and 3, 6; the middle Pcode kept the interpolation within 0.007 VDDIO of every
# detected pair at tt.
set rx_pairs {0 3  1 3  2 3  3 3  4 3  6 3}

# SPICE number with a scale suffix
proc spice_value {text} {
    if {![regexp -nocase {^([-+0-9.e]+)(meg|[fpnumk])?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "not a SPICE number: $text"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# a measure as ngspice prints it: name, spaces, =, value
proc measured {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]
            || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "no $name"
    }
    return $value
}

proc median {values} {
    if {[llength $values] == 0} { error "median of nothing" }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} { return [lindex $sorted $middle] }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# the RTL files of the logic, as mk/logic.mk lists them
proc logic_sources {} {
    global root
    set sources {}
    if {[file exists [file join $root mk logic.mk]]} {
        set rule "model-logic-rtl:\n\t@echo \$(LOGIC_RTL)\n"
        set sources [exec make -s --no-print-directory -C $root -f mk/logic.mk -f - model-logic-rtl << $rule]
    }
    if {[llength $sources] == 0} {
        set sources rtl/espel_ctrl.sv
    }
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file readable $path]} { error "logic source $source not found" }
        lappend paths $path
    }
    return $paths
}

# detectors at dc
# ngspice finds no operating point for the core at ss, -40 C (its comparator latches), so the
# supplies ramp as in the startup bench and the levels are read 300 ns after VDD is up.
proc dc_deck {header netlist} {
    global vref
    # the extracted core is flat, so its inner nets carry the instance path in their names
    set separator [expr {[regexp {xndet_vs} [slurp $netlist]] ? "_" : "."}]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @SEP@ $separator @VREF@ $vref] {espel_core detectors at dc for the model bench
@HEADER@
.include @NETLIST@
.param vref=@VREF@
vvddio vddio 0 pwl(0 0 0.1u {vddio})
vvdd vdd 0 pwl(0 0 0.1u 0 0.2u {vdd})
vvref vref 0 {vref}
vhold hold 0 pwl(0 0 0.1u 0 0.2u {vdd})
xcore 0 hold hold 0 0 0 vref vref cmpn cmpp vdd vddio 0 espel_core
.control
set num_threads=1
save v(xcore.xndet@SEP@vs) v(xcore.xpdet@SEP@vs) v(xcore.vthn) v(xcore.vthp)
tran 1n 0.5u
let last = length(v(xcore.vthn)) - 1
let vs_n = v(xcore.xndet@SEP@vs)[last]
let vs_p = v(xcore.xpdet@SEP@vs)[last]
let vth_n = v(xcore.vthn)[last]
let vth_p = v(xcore.vthp)[last]
print vs_n vs_p vth_n vth_p
.endc
.end
}]
}

# one wake-up of the core with the logic: the order bench's deck, stopped once both sides have
# counted, with the netlist's own espel_ls and this run's logic image
proc core_deck {process header netlist image} {
    global root core_stop_ns
    set text [deck $process $header $netlist]
    set changes [list "tran 0.2n 2.4u" "tran 0.2n ${core_stop_ns}n" "$root/build/espel_ctrl.vvp" $image]
    if {[regexp -line {^\.subckt\s+espel_ls\s} [slurp $netlist]]} {
        lappend changes ".include $root/spice/espel_ls.spice\n" ""
    }
    foreach {from to} $changes {
        if {[string first $from $text] < 0} { error "the order bench's deck has no '[string trim $from]'" }
    }

    # the top level's wiring estimates on the core's control and comparator nets, which the
    # order bench leaves out, so the core sees the loads that it has in the whole circuit
    set wires {}
    foreach line [split [slurp $root/spice/espel.spice] \n] {
        if {[regexp {^(c\S+)\s+(gclk|hold|clr|share|cnt|enb|cmpn|cmpp)\s+VSS\s+(\S+)} $line -> name net value]} {
            append wires "$name $net 0 $value\n"
        }
    }
    if {[llength [split [string trim $wires] \n]] != 8} { error "spice/espel.spice gives no wiring estimate for some core net" }
    lappend changes "\n.control\n" "\n$wires.control\n"
    if {[string first "\n.control\n" $text] < 0} { error "the order bench's deck has no control section" }
    return [string map $changes $text]
}

# step ratio, start level, trip and the level of each sampling capacitor, from the accumulator
# at every strobe; the trip lies halfway between the levels before and after the latched count
proc core_parameters {log accumulator vs_n vs_p} {
    if {![regexp -line {^counts\s+(\S+)\s+(\S+)} $log -> count(n) count(p)]} {
        error "no counts in the core run"
    }
    set data [share_count::read_wrdata $accumulator {cnt stb accn accp vthn vthp}]
    set vs(n) $vs_n
    set vs(p) $vs_p
    set result [dict create]
    foreach side {n p} {
        if {![string is double -strict $count($side)] || $count($side) < 2} {
            error "count $count($side) on side $side"
        }
        set whole [expr {int($count($side))}]
        lassign [share_count::samples $data acc$side] start levels strobes
        if {[llength $levels] < $whole} {
            error "side $side counted $whole shares but the run holds [llength $levels] strobes"
        }
        set threshold [share_count::value_at [dict get $data time] [dict get $data vth$side] [lindex $strobes 0]]
        set below [lindex $levels [expr {$whole - 2}]]
        set above [lindex $levels [expr {$whole - 1}]]
        set ratio [share_count::ratio [lrange $levels 0 [expr {max(3, $whole - 1)}]]]
        set targets [dict create 0 {} 1 {}]
        set previous $start
        set index 0
        foreach level [lrange $levels 0 [expr {$whole - 1}]] {
            dict lappend targets [expr {$index % 2}] [expr {$previous + ($level - $previous) / (1.0 - $ratio)}]
            set previous $level
            incr index
        }
        set offsets [list [expr {[median [dict get $targets 0]] - $vs($side)}] [expr {[median [dict get $targets 1]] - $vs($side)}]]

        # largest distance between the recursion and the core run's levels up to the count
        set level $start
        set worst 0.0
        set index 0
        foreach actual [lrange $levels 0 [expr {$whole - 1}]] {
            set target [expr {$vs($side) + [lindex $offsets [expr {$index % 2}]]}]
            set level [expr {$target - ($target - $level) * $ratio}]
            set worst [expr {max($worst, abs($level - $actual))}]
            incr index
        }

        dict set result count_$side $whole
        dict set result ratio_$side $ratio
        dict set result v0_$side $start
        dict set result vth_$side $threshold
        dict set result trip_$side [expr {($below + $above) / 2.0}]
        dict set result offset_a_$side [lindex $offsets 0]
        dict set result offset_b_$side [lindex $offsets 1]
        dict set result fit_mv_$side [expr {1000.0 * $worst}]
        dict set result step_mv_$side [expr {1000.0 * ($above - $below)}]
    }
    return $result
}

# the count that the plain recursion towards VS gives, without the switches' charge
proc plain_count {vs v0 ratio trip} {
    set level $v0
    for {set share 1} {$share <= 48} {incr share} {
        set level [expr {$vs - ($vs - $level) * $ratio}]
        if {$level >= $trip} { return $share }
    }
    return saturated
}

# DOUT edge midpoints of the driver deck, in s
proc driver_timing {text} {
    if {![regexp -line {^vdout\s+\S+\s+0\s+pwl\(0 0 (\S+) 0 (\S+) \{vdd\} (\S+) \{vdd\} (\S+) 0\)} $text -> t1 t2 t3 t4]} {
        error "the driver deck's DOUT source is not the two-edge pwl"
    }
    return [list [expr {([spice_value $t1] + [spice_value $t2]) / 2.0}] [expr {([spice_value $t3] + [spice_value $t4]) / 2.0}]]
}

# rates and delays of one code from a driver log; delays in ns from DOUT to 20 percent rising
# and to 80 percent falling
proc driver_figures {log timing} {
    lassign $timing rise_mid fall_mid
    set result [dict create]
    foreach edge {rise fall} {
        set rate [measured $log ${edge}_vns]
        if {$rate <= 0} { error "${edge}_vns is not positive: $rate" }
        dict set result ${edge}_vns $rate
    }
    dict set result rise_ns [expr {([measured $log rise20] - $rise_mid) * 1e9}]
    dict set result fall_ns [expr {([measured $log fall80] - $fall_mid) * 1e9}]
    return $result
}

# rise time of the receiver deck's slow triangle, in ns
proc rx_ramp_ns {text} {
    if {![regexp -line {^vsrc\s+\S+\s+0\s+pwl\(0 0 (\S+) 0 (\S+) \{vddio\} (\S+) 0 } $text -> start peak end]} {
        error "the receiver deck's source is not the triangle pwl"
    }
    set rise [expr {([spice_value $peak] - [spice_value $start]) * 1e9}]
    set fall [expr {([spice_value $end] - [spice_value $peak]) * 1e9}]
    if {$rise <= 0 || abs($rise - $fall) > 1e-6 * $rise} {
        error "the receiver deck's triangle is not symmetric: $rise ns up, $fall ns down"
    }
    return $rise
}

# thresholds as shares of VDDIO and delays in ns from a receiver log
proc rx_figures {log} {
    set result [dict create]
    foreach name {vt_rise_frac vt_fall_frac} {
        set value [measured $log $name]
        if {$value <= 0 || $value >= 1} { error "$name is not within 0 to 1: $value" }
        dict set result $name $value
    }
    foreach name {delay_rise_ns delay_fall_ns} {
        set value [measured $log $name]
        if {$value <= 0} { error "$name is not positive: $value" }
        dict set result $name $value
    }
    return $result
}

# the model's receiver table from the runs at each code pair, in the order of the pairs
# The model adds the delay after its threshold, so the table's thresholds are the receiver's less
# the ramp's travel over the delay, and the model crosses on the same ramp where the receiver does.
proc rx_table {pairs figures ramp_ns} {
    set table [dict create rx_points [expr {[llength $pairs] / 2}]]
    set index 0
    foreach {ncode pcode} $pairs {
        set run [dict get $figures "$ncode $pcode"]
        set ratio [expr {(4.0 + $ncode) / (8.0 + $pcode)}]
        if {$index > 0 && $ratio <= [dict get $table rx_ratio_[expr {$index - 1}]]} {
            error "code pair $ncode, $pcode does not ascend in the unit ratio"
        }
        set rise_ns [dict get $run delay_rise_ns]
        set fall_ns [dict get $run delay_fall_ns]
        dict set table rx_ratio_$index $ratio
        dict set table rx_rise_$index [expr {[dict get $run vt_rise_frac] - $rise_ns / $ramp_ns}]
        dict set table rx_fall_$index [expr {[dict get $run vt_fall_frac] + $fall_ns / $ramp_ns}]
        dict set table rx_rise_ns_$index $rise_ns
        dict set table rx_fall_ns_$index $fall_ns
        incr index
    }
    return $table
}

# the short whole-circuit deck
proc whole_deck {header netlist image} {
    global root env timeline vref
    set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    set logic [string map [list {$ROOT/build/espel_ctrl.vvp} $image {$ROOT} $root] [slurp $root/benches/ctrl_rtl.inc]]
    set changes [list @HEADER@ $header @NETLIST@ $netlist @STDCELLS@ $stdcells @LOGIC@ $logic \
        @TOP@ $root/spice/espel.spice @VREF@ $vref]
    dict for {name value} $timeline {
        lappend changes @[string toupper $name]@ $value
    }
    return [string map $changes {espel whole circuit for the model bench: one wake-up, two pad edges and a received triangle
@HEADER@
.include @NETLIST@
.include @STDCELLS@
@LOGIC@
.include @TOP@

.param vref=@VREF@

* supplies, vddio first, and the control pins through 200 ohm
vvddio vddio 0 pwl(0 0 0.1u {vddio})
vvdd vdd 0 pwl(0 0 0.1u 0 0.2u {vdd})
vrstb rstb_s 0 pwl(0 0 @RESET_NS@n 0 @RESET_NS@.2n {vdd})
rrstb rstb_s rstb 200
vpd pd_s 0 pwl(0 0 0.1u 0 0.2u {vdd} @PD_FALL_NS@n {vdd} @PD_FALL_NS@.2n 0)
rpd pd_s pd 200
vclk clk_s 0 pulse(0 {vdd} @CLK_START_NS@n 200p 200p 24.8n 50n)
rclk clk_s clk 200
vdout dout_s 0 pwl(0 0 @DOUT_RISE_NS@n 0 @DOUT_RISE_NS@.2n {vdd} @DOUT_FALL_NS@n {vdd} @DOUT_FALL_NS@.2n 0)
rdout dout_s dout 200
voe oe_s 0 pwl(0 0 0.1u 0 0.2u {vdd} @OE_FALL_NS@n {vdd} @OE_FALL_NS@.2n 0)
roe oe_s oe 200
vie ie_s 0 pwl(0 0 @OE_FALL_NS@n 0 @OE_FALL_NS@.2n {vdd})
rie ie_s ie 200

* references, board source with decoupling
vrefn refn_s 0 {vref}
rrefn refn_s vrefn 1k
crefn vrefn 0 20p
vrefp refp_s 0 {vref}
rrefp refp_s vrefp 1k
crefp vrefp 0 20p

xdut dout pd rstb clk vrefn vrefp pad nc2 nc1 nc0 pc2 pc1 pc0 ready oe ie din vdd vddio 0 espel
cdin din 0 20f

* pad load: 2 pf pad, 20 ohm, 10 pf board
cpad pad 0 2p
rser pad load 20
cload load 0 10p

* code and ready loads
cnc2 nc2 0 5f
cnc1 nc1 0 5f
cnc0 nc0 0 5f
cpc2 pc2 0 5f
cpc1 pc1 0 5f
cpc0 pc0 0 5f
cready ready 0 5f

* receive source: 50 ohm and a switch that closes once OE has fallen, then the triangle
vrx rx_s 0 pwl(0 0 @RX_START_NS@n 0 @RX_PEAK_NS@n {vddio} @RX_END_NS@n 0)
rrx rx_s rx_r 50
vrxon rxon 0 pwl(0 0 @RX_START_NS@n 0 @RX_START_NS@.1n 1)
srx rx_r pad rxon 0 rxswitch
.model rxswitch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

.control
set num_threads=1
save v(load) v(ready) v(vdd) v(vddio) v(nc2) v(nc1) v(nc0) v(pc2) v(pc1) v(pc0) v(pad) v(din)
+ v(xdut.cnt) v(xdut.cmpn) v(xdut.cmpp) v(xdut.xcore.stb) v(xdut.xcore.accn) v(xdut.xcore.accp)
+ v(xdut.xcore.vthn) v(xdut.xcore.vthp)
* the core run's step: the NMOS level at tt lies within 1 mV of the trip, where a 0.5 ns step
* changed the count
tran 0.2n @STOP_NS@n
wrdata accumulator.txt v(xdut.cnt) v(xdut.xcore.stb) v(xdut.xcore.accn) v(xdut.xcore.accp) v(xdut.xcore.vthn) v(xdut.xcore.vthp)
let vio = v(vddio)[length(v(vddio)) - 1]
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]

* counts in shares: the strobe after share j decides about 2 ns after cnt rises plus (j + 1)
* half periods
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_cnt when v(xdut.cnt)=$&half rise=1
meas tran t_cmpn when v(xdut.cmpn)=$&half rise=1 td=$&t_cnt
meas tran t_cmpp when v(xdut.cmpp)=$&half rise=1 td=$&t_cnt
let count_n = floor((t_cmpn - t_cnt) / 25n) - 1
let count_p = floor((t_cmpp - t_cnt) / 25n) - 1
let ready_us = (t_ready - @PD_FALL_NS@n) * 1e6

* codes just after ready
let t_code = t_ready + 5n
meas tran nc2_v find v(nc2) at=$&t_code
meas tran nc1_v find v(nc1) at=$&t_code
meas tran nc0_v find v(nc0) at=$&t_code
meas tran pc2_v find v(pc2) at=$&t_code
meas tran pc1_v find v(pc1) at=$&t_code
meas tran pc0_v find v(pc0) at=$&t_code
let ncode = 4 * (nc2_v gt half) + 2 * (nc1_v gt half) + (nc0_v gt half)
let pcode = 4 * (pc2_v gt half) + 2 * (pc1_v gt half) + (pc0_v gt half)

* edge rates at the 10 pf node, 20 to 80 percent
let v20 = 0.2 * vio
let v80 = 0.8 * vio
meas tran t_rise trig v(load) val=$&v20 rise=1 td=@DOUT_RISE_NS@n targ v(load) val=$&v80 rise=1 td=@DOUT_RISE_NS@n
meas tran t_fall trig v(load) val=$&v80 fall=1 td=@DOUT_FALL_NS@n targ v(load) val=$&v20 fall=1 td=@DOUT_FALL_NS@n
let rise_vns = 0.6 * vio / t_rise * 1e-9
let fall_vns = 0.6 * vio / t_fall * 1e-9
print count_n count_p ncode pcode ready_us rise_vns fall_vns

* receiver thresholds: the pad when DIN crosses half VDD on each ramp
* Both start from a sentinel, so a receiver that never switches gives a negative threshold and
* the run still prints it.
let rx_vt_up = -1
let rx_vt_down = -1
meas tran rx_vt_up find v(pad) when v(din)=$&half rise=1 td=@RX_START_NS@n
meas tran rx_vt_down find v(pad) when v(din)=$&half fall=1 td=@RX_PEAK_NS@n
let rx_vt_rise_frac = rx_vt_up / vio
let rx_vt_fall_frac = rx_vt_down / vio
print rx_vt_rise_frac rx_vt_fall_frac
.endc
.end
}]
}

# counts, codes, READY time and edges from the whole-circuit or the model's log
proc run_figures {log} {
    set result [dict create]
    foreach name {count_n count_p ncode pcode} {
        set value [measured $log $name]
        if {$value != round($value) || $value < 0} { error "$name is not a whole number: $value" }
        dict set result $name [expr {int(round($value))}]
    }
    foreach name {ncode pcode} {
        if {[dict get $result $name] > 7} { error "$name is not 0 to 7" }
    }
    foreach name {ready_us rise_vns fall_vns} {
        set value [measured $log $name]
        if {$value <= 0} { error "$name is not positive: $value" }
        dict set result $name $value
    }
    return $result
}

# receiver thresholds from the whole-circuit or the model's log; a negative one never switched
proc rx_thresholds {log} {
    set result [dict create]
    foreach name {rx_vt_rise_frac rx_vt_fall_frac} {
        dict set result $name [measured $log $name]
    }
    return $result
}

# the larger of the two thresholds' differences, as a share of VDDIO
proc rx_error {model transistors} {
    set worst 0.0
    foreach name {rx_vt_rise_frac rx_vt_fall_frac} {
        set worst [expr {max($worst, abs([dict get $model $name] - [dict get $transistors $name]))}]
    }
    return $worst
}

# the larger of the two edges' errors, in percent of the transistors' rate
proc edge_error {model transistors} {
    set worst 0.0
    foreach edge {rise_vns fall_vns} {
        set error [expr {100.0 * abs([dict get $model $edge] - [dict get $transistors $edge]) / [dict get $transistors $edge]}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

proc model_plusargs {parameters} {
    set plusargs {}
    dict for {name value} $parameters {
        lappend plusargs +$name=$value
    }
    return $plusargs
}

# the model and its testbench with the logic, in one Icarus image
proc compile_model {folder} {
    global root
    file mkdir $folder
    set image [file join $folder espel_model.vvp]
    set sources [list $root/model/espel_model.sv $root/model/tb_espel_model.sv {*}[logic_sources]]
    if {[catch {exec iverilog -g2012 -s tb_espel_model -o $image {*}$sources 2>@1} message]} {
        error "model compile failed: $message"
    }
    return $image
}

# one run of the model; returns its log
proc run_model {image folder parameters} {
    file mkdir $folder
    set plusargs [model_plusargs $parameters]
    spill [file join $folder plusargs.txt] [join $plusargs \n]
    set status [catch {exec vvp -n $image {*}$plusargs 2>@1} log]
    spill [file join $folder run.log] $log
    if {$status} {
        error "model run failed, see $folder/run.log"
    }
    if {![regexp -line {^faults = 0$} $log]} {
        error "model run reports faults, see $folder/run.log"
    }
    return $log
}

# an ngspice run in the background, and its end
proc start_simulation {folder text} {
    file mkdir $folder
    spill [file join $folder run.sp] $text
    return [open [list |sh -c "cd '$folder' && exec ngspice -b run.sp > run.log 2>&1"] r]
}

proc finish_simulation {folder channel} {
    read $channel
    if {[catch {close $channel}]} {
        error "ngspice failed, see $folder/run.log"
    }
    set log [slurp [file join $folder run.log]]
    if {[regexp -nocase {timestep too small|simulation\(s\) aborted} $log]} {
        error "transient aborted, see $folder/run.log"
    }
    return $log
}

proc seconds_since {start} {
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

proc run_bench {} {
    global env root timeline vref rx_pairs
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VDDIO} {
        if {![info exists env($name)] || $env($name) eq ""} { error "$name is not set" }
    }
    set dir [file normalize $env(SIGNOFF_DIR)]
    set netlist $env(SIGNOFF_NETLIST)
    set header [slurp $env(SIGNOFF_HEADER)]
    set process $env(SIGNOFF_PROCESS)
    set vddio $env(SIGNOFF_VDDIO)
    set times {}

    # logic image for d_cosim, from the same sources as the model's
    set image [file join $dir espel_ctrl.vvp]
    if {[catch {exec iverilog -g2012 -s espel_ctrl_cosim -o $image $root/rtl/espel_ctrl_cosim.sv {*}[logic_sources] 2>@1} message]} {
        error "logic compile failed: $message"
    }

    # the whole circuit runs beside the block benches, whose parameters the model needs first
    set whole_start [clock milliseconds]
    set ::whole_run [start_simulation $dir/whole [whole_deck $header $netlist $image]]

    # detectors at dc
    set start [clock milliseconds]
    set log [simulate $dir/dc [dc_deck $header $netlist]]
    foreach name {vs_n vs_p vth_n vth_p} {
        set dc($name) [figure $log $name]
    }
    lappend times dc [seconds_since $start]

    # one wake-up of the core
    set start [clock milliseconds]
    set log [simulate $dir/core [core_deck $process $header $netlist $image]]
    set core [core_parameters $log $dir/core/accumulator.txt $dc(vs_n) $dc(vs_p)]
    lappend times core [seconds_since $start]

    # driver chain at every code
    set start [clock milliseconds]
    set timing [driver_timing [slurp $root/benches/driver.sp]]
    for {set code 0} {$code < 8} {incr code} {
        set log [simulate $dir/driver_$code [compose benches/driver.sp $header $netlist $code]]
        set driver($code) [driver_figures $log $timing]
    }
    lappend times driver [seconds_since $start]

    # receiver at each code pair
    set start [clock milliseconds]
    set ramp_ns [rx_ramp_ns [slurp $root/benches/rx.sp]]
    set receiver [dict create]
    foreach {ncode pcode} $rx_pairs {
        set log [simulate $dir/rx_${ncode}_$pcode [compose benches/rx.sp $header $netlist [list $ncode $pcode]]]
        dict set receiver "$ncode $pcode" [rx_figures $log]
    }
    set table [rx_table $rx_pairs $receiver $ramp_ns]
    lappend times rx [seconds_since $start]

    # the model at the corner
    set start [clock milliseconds]
    set parameters [dict create vddio $vddio vref $vref]
    foreach side {n p} {
        dict set parameters vs_$side $dc(vs_$side)
        foreach name {ratio v0 trip offset_a offset_b} {
            dict set parameters ${name}_$side [dict get $core ${name}_$side]
        }
    }
    for {set code 0} {$code < 8} {incr code} {
        foreach name {rise_vns fall_vns rise_ns fall_ns} {
            dict set parameters ${name}_$code [dict get $driver($code) $name]
        }
    }
    set log [run_model [compile_model $dir/model] $dir/model [dict merge $parameters $table $timeline]]
    set model [dict merge [run_figures $log] [rx_thresholds $log]]
    lappend times model [seconds_since $start]

    # whole circuit
    set channel $::whole_run
    unset ::whole_run
    set log [finish_simulation $dir/whole $channel]
    set transistors [dict merge [run_figures $log] [rx_thresholds $log]]
    lappend times whole [seconds_since $whole_start]

    # parameters
    puts "model parameters at $env(SIGNOFF_CORNER) ($process, $env(SIGNOFF_TEMP) C, VDD $env(SIGNOFF_VDD) V, VDDIO $vddio V)"
    puts [format "  %-22s %10s %10s" parameter nmos pmos]
    foreach {label name} {"VS, dc" vs "VTH, dc" vth} {
        puts [format "  %-22s %10.4f %10.4f" $label $dc(${name}_n) $dc(${name}_p)]
    }
    foreach {label name} {"step ratio" ratio "V0" v0 "VTH at first strobe" vth "trip" trip \
            "Csa level less VS" offset_a "Csb level less VS" offset_b "count of the core run" count \
            "step at the count, mV" step_mv "worst level error, mV" fit_mv} {
        puts [format "  %-22s %10.5g %10.5g" $label [dict get $core ${name}_n] [dict get $core ${name}_p]]
    }
    puts [format "  %-22s %10s %10s" "count without offsets" \
        [plain_count $dc(vs_n) [dict get $core v0_n] [dict get $core ratio_n] [dict get $core trip_n]] \
        [plain_count $dc(vs_p) [dict get $core v0_p] [dict get $core ratio_p] [dict get $core trip_p]]]
    puts [format "  %-6s %9s %9s %9s %9s" code rise_vns fall_vns rise_ns fall_ns]
    for {set code 0} {$code < 8} {incr code} {
        puts [format "  %-6d %9.4f %9.4f %9.3f %9.3f" $code {*}[lmap name {rise_vns fall_vns rise_ns fall_ns} {dict get $driver($code) $name}]]
    }
    puts [format "  %-6s %7s %9s %9s %9s %9s %9s %9s" codes ratio vt_rise vt_fall rx_rise rx_fall rise_ns fall_ns]
    set index 0
    foreach {ncode pcode} $rx_pairs {
        set run [dict get $receiver "$ncode $pcode"]
        puts [format "  %-6s %7.4f %9.5f %9.5f %9.5f %9.5f %9.3f %9.3f" "$ncode, $pcode" \
            [dict get $table rx_ratio_$index] [dict get $run vt_rise_frac] [dict get $run vt_fall_frac] \
            {*}[lmap name {rx_rise rx_fall rx_rise_ns rx_fall_ns} {dict get $table ${name}_$index}]]
        incr index
    }

    # model against transistors
    puts [format "  %-10s %12s %12s" "" model transistors]
    foreach name {count_n count_p ncode pcode ready_us rise_vns fall_vns rx_vt_rise_frac rx_vt_fall_frac} {
        puts [format "  %-16s %12s %12s" $name [dict get $model $name] [dict get $transistors $name]]
    }
    puts "  seconds: [join [lmap {name value} $times {format "%s %.0f" $name $value}] {, }]"
    foreach name {count_n count_p ncode pcode ready_us rise_vns fall_vns rx_vt_rise_frac rx_vt_fall_frac} {
        puts "${name}_model = [dict get $model $name]"
        puts "${name}_transistors = [dict get $transistors $name]"
    }
    puts [format "edge_error_pct = %.3f" [edge_error $model $transistors]]
    puts [format "edge_vns = %.4f" [pick_edge [dict get $model rise_vns] [dict get $model fall_vns]]]
    puts [format "rx_error_frac = %.5f" [rx_error $model $transistors]]
}

if {[info script] eq $argv0} {
    if {[catch run_bench message]} {
        puts "model_bench: $message"
        if {[info exists ::whole_run]} {
            catch {exec kill {*}[pid $::whole_run]}
        }
        exit 1
    }
}
