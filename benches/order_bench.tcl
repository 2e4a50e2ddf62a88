#!/usr/bin/env tclsh
# one wake-up of espel_core with the logic at each process corner; prints the order violations

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches share_count.tcl]
set processes {tt ss ff sf fs}

# neighbouring process corners whose fractional counts must lie a share apart: {side weaker stronger}
set gap_pairs {{n ss tt} {n tt ff} {p ss tt} {p tt ff}}

# pairs that must be strictly ordered: {side higher lower}
set orders {
    {n ss tt} {n tt ff} {p ss tt} {p tt ff} {n sf fs} {p fs sf}
}

proc violations {codes} {
    global orders
    set count 0
    foreach order $orders {
        lassign $order side higher lower
        foreach key [list $side,$higher $side,$lower] {
            if {![dict exists $codes $key]} {
                error "no code for $key"
            }
            set value [dict get $codes $key]
            if {![string is integer -strict $value] || $value < 0 || $value > 7} {
                error "code $key is not 0 to 7: $value"
            }
        }
        if {[dict get $codes $side,$higher] <= [dict get $codes $side,$lower]} {
            incr count
        }
    }
    return $count
}

proc header_for {text process} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {cornerMOS(lv|hv)\.lib} $line]} {
            if {![regsub {mos_[a-z]+(_mismatch)?\s*$} [string trimright $line] "mos_$process\\1" line]} {
                error "cannot set the process in: $line"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc deck {process header netlist} {
    global root env
    set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    # the level shifter that drives the stack enable is not part of the core, so it comes from its own file
    set text "espel_core order run at $process\n$header\n.include $netlist\n.include $stdcells\n"
    append text ".include $root/spice/espel_ls.spice\n"
    set logic [open $root/benches/ctrl_rtl.inc]
    append text [string map [list {$ROOT} $root] [read $logic]]
    close $logic
    append text {
.param vref=0.55
vvddio vddio 0 pwl(0 0 0.1u {vddio})
vvdd vdd 0 pwl(0 0 0.1u 0 0.2u {vdd})
vrstb rstb_s 0 pwl(0 0 0.3u 0 0.3002u {vdd})
rrstb rstb_s rstb 200
vpd pd_s 0 pwl(0 0 0.1u 0 0.2u {vdd} 0.4u {vdd} 0.4002u 0)
rpd pd_s pd 200
vclk clk_s 0 pulse(0 {vdd} 50n 200p 200p 24.8n 50n)
rclk clk_s clk 200
vrefn refn_s 0 {vref}
rrefn refn_s vrefn 1k
crefn vrefn 0 20p
vrefp refp_s 0 {vref}
rrefp refp_s vrefp 1k
crefp vrefp 0 20p

xctrl clk pd rstb cmpn cmpp gclk_l det hold_l clr_l share_l cnt_l ready
+ n2 n1 n0 p2 p1 p0 vdd 0 espel_ctrl
xbgclk gclk gclk_l vdd 0 sg13g2_buf_2
xbhold hold hold_l vdd 0 sg13g2_buf_2
xbclr clr clr_l vdd 0 sg13g2_buf_1
xbshare share share_l vdd 0 sg13g2_buf_2
xbcnt cnt cnt_l vdd 0 sg13g2_buf_1
xlsdet det det_h enb vdd vddio 0 espel_ls
xcore enb hold clr share gclk cnt vrefn vrefp cmpn cmpp vdd vddio 0 espel_core

.control
set num_threads=1
save v(ready) v(n2) v(n1) v(n0) v(p2) v(p1) v(p0) v(cnt) v(cmpn) v(cmpp)
+ v(xcore.stb) v(xcore.accn) v(xcore.accp) v(xcore.vthn) v(xcore.vthp)
tran 0.2n 2.4u
wrdata accumulator.txt v(cnt) v(xcore.stb) v(xcore.accn) v(xcore.accp) v(xcore.vthn) v(xcore.vthp)
meas tran t_ready when v(ready)=0.6 rise=1
let t_cnt = -1
let t_cmpn = -1
let t_cmpp = -1
meas tran t_cnt when v(cnt)=0.6 rise=1
meas tran t_cmpn when v(cmpn)=0.6 rise=1 td=$&t_cnt
meas tran t_cmpp when v(cmpp)=0.6 rise=1 td=$&t_cnt
let count_n = floor((t_cmpn - t_cnt) / 25n) - 1
let count_p = floor((t_cmpp - t_cnt) / 25n) - 1
echo "counts $&count_n $&count_p"
let ncode = 4 * (v(n2)[length(v(n2)) - 1] gt 0.6) + 2 * (v(n1)[length(v(n1)) - 1] gt 0.6) + (v(n0)[length(v(n0)) - 1] gt 0.6)
let pcode = 4 * (v(p2)[length(v(p2)) - 1] gt 0.6) + 2 * (v(p1)[length(v(p1)) - 1] gt 0.6) + (v(p0)[length(v(p0)) - 1] gt 0.6)
echo "codes $&ncode $&pcode $&t_ready"
.endc
.end
}
    return $text
}

proc run_all {} {
    global env processes
    set dir $env(SIGNOFF_DIR)
    set channel [open $env(SIGNOFF_HEADER)]
    set header [read $channel]
    close $channel
    set codes [dict create]
    set running {}
    foreach process $processes {
        file mkdir $dir/$process
        set out [open $dir/$process/run.sp w]
        puts $out [deck $process [header_for $header $process] $env(SIGNOFF_NETLIST)]
        close $out
        foreach init [glob -nocomplain -directory $dir -types f .spiceinit] {
            file copy -force $init $dir/$process/.spiceinit
        }
        lappend running $process [open "|sh -c {cd $dir/$process && ngspice -b run.sp > run.log 2>&1; echo \$?}" r]
    }
    foreach {process channel} $running {
        set status [string trim [read $channel]]
        close $channel
        if {$status ne "0"} {
            error "ngspice failed at $process, see $dir/$process/run.log"
        }
        set log [open $dir/$process/run.log]
        set text [read $log]
        close $log
        if {![regexp -line {^codes\s+(\S+)\s+(\S+)\s+(\S+)} $text -> ncode pcode t_ready]} {
            error "no codes at $process"
        }
        if {![string is double -strict $t_ready] || $t_ready <= 0} {
            error "no ready at $process"
        }
        if {[regexp -line {^counts\s+(\S+)\s+(\S+)} $text -> count_n count_p]} {
            puts "count_n_$process = [expr {int($count_n)}]"
            puts "count_p_$process = [expr {int($count_p)}]"
        }
        set data [share_count::read_wrdata $dir/$process/accumulator.txt {cnt stb accn accp vthn vthp}]
        foreach side {n p} {
            lassign [share_count::samples $data acc$side] start levels strobes
            set trip [share_count::value_at [dict get $data time] [dict get $data vth$side] [lindex $strobes 0]]
            set share($side,$process) [share_count::crossing $start $levels $trip]
            puts [format "shares_%s_%s = %.3f" $side $process $share($side,$process)]
        }
        dict set codes n,$process [expr {int($ncode)}]
        dict set codes p,$process [expr {int($pcode)}]
        puts "ncode_$process = [expr {int($ncode)}]"
        puts "pcode_$process = [expr {int($pcode)}]"
    }
    puts "violations = [violations $codes]"
    global gap_pairs
    set gaps {}
    foreach pair $gap_pairs {
        lassign $pair side weaker stronger
        set gap [expr {$share($side,$weaker) - $share($side,$stronger)}]
        puts [format "gap_%s_%s_%s = %.3f" $side $weaker $stronger $gap]
        lappend gaps $side,$weaker,$stronger $gap
    }
    puts [format "gap_counts = %.3f" [lindex [share_count::smallest $gaps] 1]]
}

if {[info script] eq $argv0} {
    if {[catch run_all message]} {
        puts stderr "order_bench: $message"
        exit 1
    }
}
