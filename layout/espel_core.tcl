source [file join [file dirname [info script]] lib.tcl]
layout_begin espel_core

# strongarm comparator

proc comparator {} {

    # floorplan in um: the axis of symmetry is x = 0, and y = 0 lies between
    # the two rows of the input pair; layers run Metal2 and Metal4 vertical,
    # Metal3 horizontal

    # input pair halves are 2 x 1.38 + 0.30 = 3.06 um wide; at +-2.0 they leave
    # 0.94 um at the axis for the tail riser, and their tracks end at +-3.5,
    # past the outer contacts at 2.0 + 1.38
    set quad_x 2.0
    set quad_end 3.5
    # rows at +-2.2 put the gate bars (1.25 + 0.22 = 1.47 from a row's centre)
    # at +-0.73, outside the gate tracks at +-0.3
    set quad_y 2.2
    set gate_track(gate_p) 0.3
    set gate_track(gate_n) -0.3
    # the tail's gate bar at -5.3 + 0.72 = -4.58 carries the eval track
    set row_tail -5.3
    set rail_low -6.6
    # latch rows: the drain tracks run at 5.2 - 0.4, and the gate bars at
    # 5.2 + 1.22 and 9.4 - 1.22 leave room for the latch tracks at 7.0 and 7.6
    set row_n 5.2
    set row_p 9.4
    set latch_track(latch_p) 7.0
    set latch_track(latch_n) 7.6
    set input_track 8.0
    set input_end 13.0
    set switch_track 4.4
    set rail_vdd 11.0
    # logic rows: pmos 1.1 over the VDD rail for tap clearance, nmos 3.5 um
    # higher for eight tracks 0.45 um apart (0.2 wire, 0.21 space)
    set row_lp 12.1
    set row_ln 15.6
    set rail_high 16.6
    set left -13.3
    set right 15.2

    # Metal4 risers 0.6 um apart: a 0.38 um via patch still clears the next
    # riser by 0.21
    set riser(drain) 4.0
    set riser(eval) 4.6
    set riser(gate) 5.2
    set switch_x 6.6
    set riser(pass) 7.5
    set riser(pass_b) 8.1
    # bottom plates from 6.0 to 12.2, 0.49 um clear of the Metal5 under the
    # TopVia1 landing at 5.2 (0.31 half width)
    set cap_x 9.1
    set riser(vss) 12.6

    # input pair: common-centroid cross-quad, A B over B A; each half takes its
    # gate at finger 0 (upper row) or finger 1 (lower row), so that the two
    # gate stubs in a column never meet
    set cross_quad {
        xmin_p_a  -1  1  -0.69
        xmin_n_a   1  1  -0.69
        xmin_n_b  -1 -1   0.69
        xmin_p_b   1 -1   0.69
    }
    # tracks per row, outward from the axis at 0.6 um: the drains swap between
    # the rows, so each lies once next to tail and once next to the gates
    set tracks(1) {drain_n 1.6 drain_p 2.2 tail 2.8}
    set tracks(-1) {drain_p 1.6 drain_n 2.2 tail 2.8}

    foreach {name side row finger} $cross_quad {
        set pad [expr {$row > 0 ? "bottom" : "top"}]
        device $name sg13_lv_nmos 5 1 2 [* $side $quad_x] [* $row $quad_y] $pad
    }
    device xmtail sg13_lv_nmos 2 0.13 2 0 $row_tail top
    device xmln_p sg13_lv_nmos 4 0.5 2 -$quad_x $row_n top
    device xmln_n sg13_lv_nmos 4 0.5 2 $quad_x $row_n top
    device xmlp_p sg13_lv_pmos 4 0.5 2 -$quad_x $row_p bottom
    device xmlp_n sg13_lv_pmos 4 0.5 2 $quad_x $row_p bottom

    # drain precharge with its drain contact on the drain riser, latch
    # precharge one 0.81 um diffusion and 0.235 um of space further out
    foreach {side drain latch} {-1 xmprecharge_dp xmprecharge_p 1 xmprecharge_dn xmprecharge_n} {
        device $drain sg13_lv_pmos 0.5 0.13 1 [* $side [+ $riser(drain) 0.255]] $row_p bottom
        device $latch sg13_lv_pmos 0.5 0.13 1 [* $side [+ $riser(drain) 0.255 1.045]] $row_p bottom
    }
    foreach {side n p} {-1 xmpass_pn xmpass_pp 1 xmpass_nn xmpass_np} {
        device $n sg13_lv_nmos 0.5 0.13 1 [* $side $switch_x] $row_n top
        device $p sg13_lv_pmos 1 0.13 1 [* $side $switch_x] $row_p bottom
    }
    capacitor xchold_p -$cap_x 0
    capacitor xchold_n $cap_x 0

    # input pair

    foreach {name side row finger} $cross_quad {
        foreach i {0 1 2} { strip [contact $name $i] 0.9 }
    }
    foreach row {1 -1} {
        foreach {net y} $tracks($row) {
            set track($net,$row) [* $row $y]
        }
        wire m3 [list -$quad_end $track(tail,$row)] [list $quad_end $track(tail,$row)]
        wire m3 [list -$riser(drain) $track(drain_p,$row)] [list $quad_end $track(drain_p,$row)]
        wire m3 [list -$quad_end $track(drain_n,$row)] [list $riser(drain) $track(drain_n,$row)]
    }
    foreach net {gate_p gate_n} {
        wire m3 [list -$riser(gate) $gate_track($net)] [list $riser(gate) $gate_track($net)]
    }
    foreach {name side row finger} $cross_quad {
        set side_net [expr {[string match xmin_p* $name] ? "p" : "n"}]
        via 2 [list [lindex [contact $name 1] 0] $track(drain_$side_net,$row)]
        foreach i {0 2} { via 2 [list [lindex [contact $name $i] 0] $track(tail,$row)] }
        set at [gate $name $finger]
        set end [list [lindex $at 0] $gate_track(gate_$side_net)]
        via 1 $at
        wire m2 $at $end
        via 2 $end
    }

    # tail

    stack [contact xmtail 1] 1 4
    wire m4 [contact xmtail 1] [list 0 $track(tail,1)]
    foreach row {1 -1} { via 3 [list 0 $track(tail,$row)] }
    foreach i {0 2} { rail xmtail $i $rail_low }
    set eval_y [lindex [gate xmtail] 1]
    stack [gate xmtail] 1 3
    wire m3 [list -$riser(eval) $eval_y] [list $riser(eval) $eval_y]
    foreach side {-1 1} { via 3 [list [* $side $riser(eval)] $eval_y] }

    # drain risers, from the pair up to the precharge

    foreach {net side} {drain_p -1 drain_n 1} {
        set x [* $side $riser(drain)]
        wire m4 [list $x -$quad_y] [list $x $row_p]
        foreach row {1 -1} { via 3 [list $x $track($net,$row)] }
        via 3 [list $x [- $row_n 0.4]]
        stack [list $x $row_p] 1 4
    }

    # latch: each side is an inverter, drains joined on Metal2 and gate bars on
    # Metal1 0.6 um in from the centre; the latch tracks cross over the axis

    foreach name {xmln_p xmln_n xmlp_p xmlp_n} {
        foreach i {0 1 2} { strip [contact $name $i] 0.7 }
    }
    foreach {n p side} {xmln_p xmlp_p -1 xmln_n xmlp_n 1} {
        wire m2 [contact $n 1] [contact $p 1]
        wire m1 [gate $n [* $side -0.6]] [gate $p [* $side -0.6]]
        foreach i {0 2} { rail $p $i $rail_vdd }
        set y [- $row_n 0.4]
        wire m3 [list [* $side $riser(drain)] $y] [contact $n [expr {$side < 0 ? 2 : 0}]]
        foreach i {0 2} { via 2 [list [lindex [contact $n $i] 0] $y] }
    }
    set precharge [- [lindex [contact xmprecharge_p 0] 0]]
    set other_gate [- $quad_x 0.6]
    foreach {net side} {latch_p -1 latch_n 1} {
        set y $latch_track($net)
        wire m3 [list [* $side $precharge] $y] [list [* $side -$other_gate] $y]
        via 2 [list [* $side $quad_x] $y]
        stack [list [* $side -$other_gate] $y] 1 3
    }

    # precharge: sources up to VDD, drains on the latch tracks and the drain
    # risers, gates joined on Metal1 to the eval risers

    foreach {latch drain side} {xmprecharge_p xmprecharge_dp -1 xmprecharge_n xmprecharge_dn 1} {
        set outer [expr {$side < 0 ? 0 : 1}]
        rail $latch [- 1 $outer] $rail_vdd
        rail $drain $outer $rail_vdd
        set at [contact $latch $outer]
        set end [list [lindex $at 0] $latch_track([expr {$side < 0 ? "latch_p" : "latch_n"}])]
        via 1 $at
        wire m2 $at $end
        via 2 $end
        wire m1 [gate $latch] [gate $drain] 0.16
        set at [list [* $side $riser(eval)] [lindex [gate $latch] 1]]
        stack $at 1 4
        wire m4 [list [* $side $riser(eval)] $eval_y] $at
    }

    # input switches: INP and gate_p straps from nmos to pmos, gates out
    # sideways to the pass risers

    foreach {n p side} {xmpass_pn xmpass_pp -1 xmpass_nn xmpass_np 1} {
        foreach i {0 1} {
            via 1 [contact $n $i]
            via 1 [contact $p $i]
            wire m2 [contact $n $i] [contact $p $i]
        }
        set outer [expr {$side < 0 ? 0 : 1}]
        set inner [- 1 $outer]
        set x_input [lindex [contact $n $outer] 0]
        set x_hold [lindex [contact $n $inner] 0]
        wire m3 [list [* $side $input_end] $input_track] [list $x_input $input_track]
        via 2 [list $x_input $input_track]
        wire m2 [contact $n $inner] [list $x_hold $switch_track]
        wire m3 [list $x_hold $switch_track] [list [* $side $riser(gate)] $switch_track]
        via 2 [list $x_hold $switch_track]
        foreach {name x} [list $n $riser(pass) $p $riser(pass_b)] {
            set at [list [* $side $x] [lindex [gate $name] 1]]
            wire m1 [gate $name] $at 0.16
            stack $at 1 4
        }
    }

    # hold capacitors: top plate out on a 1.64 um TopMetal1 strap to a TopVia1
    # over the gate track, bottom plate out on a Metal5 tab to the VSS riser;
    # both gate risers span -0.3 to 4.4, so that they run alike beside the eval
    # risers

    foreach {side net} {-1 gate_p 1 gate_n} {
        set x [* $side $riser(gate)]
        set y $gate_track($net)
        via 3 [list $x $y]
        via 4 [list $x $y]
        rect m4 [- $x 0.19] [- $y 0.19] [+ $x 0.19] [+ $y 0.19]
        via 5 [list $x $y] 0.62
        rect m6 [* $side $cap_x] [- $y 0.82] [* $side [- $riser(gate) 0.63]] [+ $y 0.82]
        wire m4 [list $x -0.3] [list $x $switch_track]
        via 3 [list $x $switch_track]
        set x [* $side $riser(vss)]
        rect m5 [* $side [- $riser(vss) 0.5]] -0.4 [* $side [+ $riser(vss) 0.3]] 0.4
        via 4 [list $x 0]
        wire m4 [list $x $rail_low] [list $x $rail_high]
        stack [list $x $rail_low] 1 4
        stack [list $x $rail_high] 1 4
    }

    # logic: one column per gate input, nmos on top and pmos below, gates joined
    # by a Metal1 strap and taken out at 13.9 on a jog to the source side (0.45
    # um clears the drain stubs of this column and the next); columns 1.5 um
    # apart, 0.61 um more around the 3 um delay pmos

    set jog_y 13.9
    set columns {
        -12.65 xmclk_n 0.3 0 xmclk_p 0.5 0.2 0 -0.45
        -11.15 xmdelay1_n 0.3 0 xmdelay1_p 0.3 0.2 0 -0.45
        -8.35 xmdelay2_n 0.3 0 xmdelay2_p 0.3 3 0 -0.45
        -5.55 xmdelay3_n 0.3 0 xmdelay3_p 0.3 0.2 0 -0.45
        -4.05 xmpass_on_na 0.3 0 xmpass_on_pa 0.6 0.2 0 -0.45
        -2.55 xmpass_on_nb 0.3 1 xmpass_on_pb 0.6 0.2 - -0.45
        -1.05 xmset_n 0.5 1 xmset_p 0.3 0.2 1 0.45
        1.05 xmreset_n 0.5 0 xmreset_p 0.3 0.2 0 -0.45
        2.55 xmq_na 0.4 0 xmq_pa 0.6 0.2 0 -0.45
        4.05 xmq_nb 0.4 1 xmq_pb 0.6 0.2 - -0.45
        5.55 xmq_b_na 0.3 0 xmq_b_pa 0.6 0.2 0 -0.45
        7.05 xmq_b_nb 0.3 1 xmq_b_pb 0.6 0.2 - -0.45
        8.55 xmout_n 0.3 0 xmout_p 0.6 0.2 0 -0.45
        10.05 xmpass_b_n 0.3 0 xmpass_b_p 0.5 0.2 0 -0.45
        11.55 xmpass_n 0.3 0 xmpass_p 0.5 0.2 0 -0.45
        13.05 xmeval_na 0.5 0 xmeval_pa 1 0.2 0 -0.45
        14.55 xmeval_nb 0.5 1 xmeval_pb 1 0.2 - -0.45
    }
    foreach {x n wn rail_n p wp lp rail_p jog} $columns {
        device $n sg13_lv_nmos $wn 0.13 1 $x $row_ln bottom
        device $p sg13_lv_pmos $wp $lp 1 $x $row_lp top
        wire m1 [gate $n] [gate $p]
        wire m1 [list $x $jog_y] [list [+ $x $jog] $jog_y] 0.16
        set input($n) [list [+ $x $jog] $jog_y]
        rail $n $rail_n $rail_high
        if {$rail_p ne "-"} { rail $p $rail_p $rail_vdd }
    }

    # nor gates: the parallel nmos share their drain between the columns, the
    # series pmos their inner node
    foreach {na nb pa pb} {
        xmpass_on_na xmpass_on_nb xmpass_on_pa xmpass_on_pb
        xmq_na xmq_nb xmq_pa xmq_pb
        xmq_b_na xmq_b_nb xmq_b_pa xmq_b_pb
        xmeval_na xmeval_nb xmeval_pa xmeval_pb
    } {
        wire m1 [contact $na 1] [contact $nb 0] 0.16
        wire m1 [contact $pa 1] [contact $pb 0] 0.16
    }

    # logic nets, one Metal3 track each; nets that do not overlap share a level
    set level {12.1 12.55 13.0 13.45 13.9 14.35 14.8 15.25}
    set nets [list \
        CLK 0 {input xmclk_n input xmpass_on_na edge -13.3} \
        set 0 {drain xmset_n 0 drain xmset_p 0 input xmq_b_na} \
        OUT 0 {drain xmout_n 1 drain xmout_p 1 edge 15.3} \
        clk_b 1 {drain xmclk_n 1 drain xmclk_p 1 input xmdelay1_n input xmeval_na} \
        pass 2 [list drain xmpass_n 1 drain xmpass_p 1 input xmeval_nb riser -$riser(pass) riser $riser(pass)] \
        pass_b 3 [list drain xmpass_b_n 1 drain xmpass_b_p 1 input xmpass_n riser -$riser(pass_b) riser $riser(pass_b)] \
        delay1 4 {drain xmdelay1_n 1 drain xmdelay1_p 1 input xmdelay2_n} \
        clk_late 4 {drain xmdelay3_n 1 drain xmdelay3_p 1 input xmpass_on_nb} \
        q 4 {drain xmq_na 1 drain xmq_pb 1 input xmq_b_nb} \
        eval 5 [list drain xmeval_na 1 drain xmeval_pb 1 riser -$riser(eval) riser $riser(eval)] \
        delay2 5 {drain xmdelay2_n 1 drain xmdelay2_p 1 input xmdelay3_n} \
        pass_on 6 {drain xmpass_on_na 1 drain xmpass_on_pb 1 input xmpass_b_n} \
        q_b 7 {drain xmq_b_na 1 drain xmq_b_pb 1 input xmq_nb input xmout_n} \
        reset 7 {drain xmreset_n 1 drain xmreset_p 1 input xmq_na} \
    ]
    foreach {net index pins} $nets {
        set y [lindex $level $index]
        set xs {}
        while {[llength $pins]} {
            set pins [lassign $pins kind]
            switch $kind {
                drain {
                    set pins [lassign $pins name i]
                    set at [drain $name $i]
                    link $at $y
                }
                input {
                    set pins [lassign $pins name]
                    set at $input($name)
                    link $at $y
                }
                riser {
                    set pins [lassign $pins x]
                    set at [list $x $y]
                    via 3 $at
                }
                edge {
                    set pins [lassign $pins x]
                    set at [list $x $y]
                }
            }
            lappend xs [lindex $at 0]
        }
        wire m3 [list [min {*}$xs] $y] [list [max {*}$xs] $y]
        set logic_track($net) $y
    }

    # risers from the core up to the logic tracks
    foreach side {-1 1} {
        set switch_n [expr {$side < 0 ? "xmpass_pn" : "xmpass_nn"}]
        set switch_p [expr {$side < 0 ? "xmpass_pp" : "xmpass_np"}]
        foreach {net from} [list pass [gate $switch_n] pass_b [gate $switch_p] eval [gate xmprecharge_p]] {
            set x [* $side $riser($net)]
            wire m4 [list $x [lindex $from 1]] [list $x $logic_track($net)]
        }
    }

    # latch outputs straight up to the set and reset gates
    foreach {net x name} {latch_p -0.6 xmset_n latch_n 0.6 xmreset_n} {
        set at [list $x $latch_track($net)]
        via 3 $at
        wire m4 $at $input($name)
        stack $input($name) 1 4 line
    }

    # rails and taps

    box values $left [- $rail_low 0.08] $right [+ $rail_low 0.08]
    sg13g2::subconn_draw
    rect m1 $left [- $rail_low 0.25] $right [+ $rail_low 0.25]
    box values $left [- $rail_high 0.08] $right [+ $rail_high 0.08]
    sg13g2::subconn_draw
    rect m1 $left [- $rail_high 0.25] $right [+ $rail_high 0.25]
    rect nsc $left [- $rail_vdd 0.08] $right [+ $rail_vdd 0.08]
    rect nsd [- $left 0.07] [- $rail_vdd 0.15] [+ $right 0.07] [+ $rail_vdd 0.15]
    rect m1 $left [- $rail_vdd 0.25] $right [+ $rail_vdd 0.25]

    # one n-well over both pmos rows, at least 0.31 um past their diffusion
    # (1.0 under the latch row, 0.5 over the logic row)
    rect nwell [- $left 0.4] [- $row_p 1.45] [+ $right 0.4] [+ $row_lp 1.1]

    # ports, in the order of the schematic
    set index 0
    foreach {name layer x y} [list \
        INP m3 [+ -$input_end 0.1] $input_track \
        INN m3 [- $input_end 0.1] $input_track \
        CLK m3 [+ $left 0.1] $logic_track(CLK) \
        OUT m3 $right $logic_track(OUT) \
        VDD m1 [+ $left 0.3] $rail_vdd \
        VSS m1 [+ $left 0.4] $rail_low \
    ] {
        box values [- $x 0.05] [- $y 0.05] [+ $x 0.05] [+ $y 0.05]
        label $name c $layer
        select area label
        port make [incr index]
        select clear
    }
}

# capacitor array of one detector

proc capgrid {} {

    # 7 x 7 units in a ring of dummies, all bottom plates on one Metal5 sheet
    # at VSS; columns 7.5 um apart, 5 um of MIM and a 2.5 um channel, because a
    # dummy's TopVia1 landing reaches 0.99 um into the channel and must keep
    # 1.64 um of TopMetal1 space to the next top plate, which starts 0.2 um
    # inside its MIM (0.99 + 1.64 - 0.2 = 2.43); rows 8 um apart for two
    # TopMetal2 lines per row (2 um wide, 2 um apart)
    set pitch_x 7.5
    set pitch_y 8.0

    # assignment, top row first: a Ca, d Cd, s Cs_a, t Cs_b, x dummy (top
    # plate at VSS); every unit pairs with its image through the centre
    set grid {
        a a a a a a a
        a a a a a a a
        d x d x d x s
        a d a d a d a
        t x d x d x d
        a a a a a a a
        a a a a a a a
    }
    # TopMetal2 lines over each row: group, offset from the row's centre
    set lines {
         3 {a 0}
         2 {a 0}
         1 {d -2 s 2}
         0 {a -2 d 2}
        -1 {t -2 d 2}
        -2 {a 0}
        -3 {a 0}
    }
    # TopMetal1 buses: Ca on the left, Cd on the right, 1.64 um clear of the
    # ring's top plates and of the dummy landings beside them
    set bus(a) -35.0
    set bus(d) 36.2
    set edge(s) 38.4
    set edge(t) -37.2

    set unit(-4) {x x x x x x x x x}
    foreach row {3 2 1 0 -1 -2 -3} {
        set first [expr {(3 - $row) * 7}]
        set unit($row) [list x {*}[lrange $grid $first [+ $first 6]] x]
    }
    set unit(4) $unit(-4)
    foreach row {4 3 2 1 0 -1 -2 -3 -4} {
        array unset offset
        if {[dict exists $lines $row]} { array set offset [dict get $lines $row] }
        for {set column -4} {$column <= 4} {incr column} {
            set kind [lindex $unit($row) [+ $column 4]]
            set x [* $column $pitch_x]
            set y [* $row $pitch_y]
            capacitor unit_[+ $column 4]_[+ $row 4] $x $y
            if {$kind eq "x"} {
                # top plate to the Metal5 sheet through a TopVia1 whose 0.62 um
                # box starts 0.05 um outside the MIM
                rect m6 [+ $x 2.2] [- $y 0.82] [+ $x 3.49] [+ $y 0.82]
                via 5 [list [+ $x 2.86] $y] 0.62
            } else {
                set line_y [+ $y $offset($kind)]
                if {$offset($kind) != 0} {
                    rect m6 [- $x 0.95] [- $line_y 0.95] [+ $x 0.95] [+ $line_y 0.95]
                }
                via 6 [list $x $line_y] 1.9
            }
        }
    }

    # lines and buses; a line runs 1 um past its last via, so that it covers the
    # 1.9 um via pad with its own 2 um width
    set east [expr {3 * $pitch_x + 1.0}]
    dict for {row pairs} $lines {
        foreach {kind dy} $pairs {
            set y [+ [* $row $pitch_y] $dy]
            switch $kind {
                a { set from [- $bus(a) 1.0]; set to $east }
                d { set from [- $east]; set to [+ $bus(d) 1.0] }
                s { set from [- $east 2.0]; set to $edge(s) }
                t { set from $edge(t); set to [- 2.0 $east] }
            }
            rect m7 $from [- $y 1.0] $to [+ $y 1.0]
            if {$kind in {a d}} {
                via 6 [list $bus($kind) $y] 1.9
                lappend bus_y($kind) $y
            }
            set line_of($kind) $y
        }
    }
    foreach kind {a d} {
        set low [- [min {*}$bus_y($kind)] 1.0]
        set high [+ [max {*}$bus_y($kind)] 2.0]
        rect m6 [- $bus($kind) 1.0] $low [+ $bus($kind) 1.0] $high
        set bus_top($kind) [- $high 0.5]
    }
    set half_x [+ [* 4 $pitch_x] 3.1]
    set half_y [+ [* 4 $pitch_y] 3.1]
    rect m5 -$half_x -$half_y $half_x $half_y

    set index 0
    foreach {name layer x y} [list \
        CA m6 $bus(a) $bus_top(a) \
        CD m6 $bus(d) $bus_top(d) \
        CSA m7 [- $edge(s) 0.5] $line_of(s) \
        CSB m7 [+ $edge(t) 0.5] $line_of(t) \
        VSS m5 [+ -$half_x 0.5] [+ -$half_y 0.5] \
    ] {
        box values [- $x 0.05] [- $y 0.05] [+ $x 0.05] [+ $y 0.05]
        label $name c $layer
        select area label
        port make [incr index]
        select clear
    }
}

# core bus under the arrays, one Metal3 track per net; the long phase lines
# are 1 um apart, which about halves their coupling against a 0.6 um pitch,
# and no phase runs beside its own complement, which would swing the other
# way at the same edge
set bus_tracks {
    ACC -39.0
    vs -40.0
    VDD -41.2
    STB -42.4
    PH1 -43.4
    PH2 -44.4
    PH1B -45.4
    PH2B -46.4
    PH1G -47.4
    PH2G -48.4
    PH1GB -49.4
    PH2GB -50.4
    HOLD -51.4
    SHARE -52.4
    CLR -53.4
    VSS -54.8
}
set bottom_edge -56.0

# switches beside an array, nmos over pmos, one column per switch growing
# toward dir; each gate goes out on Metal1 to a stack 0.8 um off its column,
# the nmos toward dir and the pmos away, so that columns 2.2 um apart keep
# their Metal4 risers 0.6 um apart; nets run on Metal3 tracks 0.45 um apart
# between the rows
proc switches {x0 dir y_n columns tracks {span {}}} {
    set index 0
    foreach net $tracks {
        dict set block track $net [expr {$y_n - 0.6 - 0.45 * $index}]
        incr index
    }
    set y_p [expr {$y_n - 1.2 - 0.45 * ([llength $tracks] - 1)}]
    set xs {}
    set gates {}
    set column 0
    foreach {n wn gate_n p wp gate_p inner outer} $columns {
        set x [expr {$x0 + $dir * 2.2 * $column}]
        lappend xs $x
        device $n sg13_lv_nmos $wn 0.13 1 $x $y_n top
        if {$p ne "-"} { device $p sg13_lv_pmos $wp 0.13 1 $x $y_p bottom }

        # straps: one net joins both rows, a pair n/p splits the column
        # between an upper and a lower track
        foreach nets [list $inner $outer] i [expr {$dir > 0 ? {0 1} : {1 0}}] {
            lassign [split $nets /] net_n net_p
            if {$net_p eq ""} { set net_p $net_n }
            set at_n [drain $n $i]
            set cx [lindex $at_n 0]
            via 1 $at_n
            if {$p eq "-"} {
                set y [dict get $block track $net_n]
                wire m2 $at_n [list $cx $y]
                via 2 [list $cx $y]
                lappend points($net_n) $cx
                continue
            }
            set at_p [drain $p $i]
            via 1 $at_p
            if {$net_n eq $net_p} {
                wire m2 $at_n $at_p
                via 2 [list $cx [dict get $block track $net_n]]
                lappend points($net_n) $cx
            } else {
                foreach at [list $at_n $at_p] net [list $net_n $net_p] {
                    set y [dict get $block track $net]
                    wire m2 $at [list $cx $y]
                    via 2 [list $cx $y]
                    lappend points($net) $cx
                }
            }
        }

        # gates, up to a local track or down to the bus
        foreach name [list $n $p] net [list $gate_n $gate_p] side [list $dir [- $dir]] {
            if {$name eq "-"} continue
            set pad [gate $name]
            set at [list [expr {$x + $side * 0.8}] [lindex $pad 1]]
            lassign $at gate_x
            wire m1 $pad $at 0.16
            stack $at 1 4
            if {[dict exists $block track $net]} {
                riser $gate_x [lindex $at 1] [dict get $block track $net] [list [dict get $block track $net]]
                lappend points($net) $gate_x
            } else {
                lappend gates $net $at
            }
        }
        incr column
    }

    # rails: substrate taps over the nmos, n-well taps under the pmos
    lassign $span west east
    if {$west eq ""} {
        set west [expr {[min {*}$xs] - 1.3}]
        set east [expr {[max {*}$xs] + 1.3}]
    }
    set rail_vss [expr {$y_n + 1.45}]
    set rail_vdd [expr {$y_p - 1.45}]
    box values $west [- $rail_vss 0.08] $east [+ $rail_vss 0.08]
    sg13g2::subconn_draw
    rect m1 $west [- $rail_vss 0.25] $east [+ $rail_vss 0.25]
    rect nsc $west [- $rail_vdd 0.08] $east [+ $rail_vdd 0.08]
    rect nsd [- $west 0.07] [- $rail_vdd 0.15] [+ $east 0.07] [+ $rail_vdd 0.15]
    rect m1 $west [- $rail_vdd 0.25] $east [+ $rail_vdd 0.25]
    rect nwell [- $west 0.4] [- $rail_vdd 0.55] [+ $east 0.4] [+ $y_p 0.9]

    dict set block points [array get points]
    dict set block gates $gates
    dict set block rail_vss $rail_vss
    dict set block rail_vdd $rail_vdd
    return $block
}

# one strength detector

proc detector {kind} {

    # floorplan in um: the array is centred on the origin and the core's axis
    # lies at x = 97 to the east; the core's bus runs under the array, the
    # stack and its resistors over it, and the comparator, placed by the core
    # at x = 76 between the switches and the axis, takes VTH on a riser 16.5
    # um east of its origin; Metal2 and Metal4 run vertical, Metal3 horizontal
    array set bus $::bus_tracks
    set axis 97.0
    set edge -50.5
    set vth_x 92.5
    set cap_x 86.0

    # tracks over the array
    set upper(VTH) 44.2
    set upper(VREF) 47.8
    set upper(vs) 48.4
    set upper(ENB) 49.2
    set upper(VDDIO) 50.2
    set upper(VSS) 51.6

    box values 0 0 0 0
    getcell espel_capgrid child 0 0 parent 0 0
    identify xcap
    select clear

    # switches: Cs_a with the accumulator's own switches east of the array,
    # Cs_b west of it; the two sampling pairs are mirror images about x = 0.6,
    # where the array's Cs pins are symmetric, and their Cs tracks lie at the
    # pins' own heights: 11.05 - 0.6 - 0.45 = 10.0 and -8.95 - 1.05 = -10.0,
    # with the first columns at 0.6 + 41.6 = 42.2 and 0.6 - 41.6 = -41.0
    set east_columns {
        xmsa1n 1 PH1 xmsa1p 1 PH1B csa vs
        xmsa2n 1 PH2G xmsa2p 1 PH2GB csa ACC
        xmhgn 1 HOLD xmhgp 1 holdb VREF ACC
        xmshn 1 SHARE xmshp 1 shareb cd ACC
        xmcl 0.5 CLR - - - cd VSS
        xmhn 0.3 HOLD xmhp 0.6 HOLD VSS/VDD holdb
        xmsn 0.3 SHARE xmsp 0.6 SHARE VSS/VDD shareb
    }
    set west_columns {
        xmsb1n 1 PH2 xmsb1p 1 PH2B csb vs
        xmsb2n 1 PH1G xmsb2p 1 PH1GB csb ACC
    }
    set tracks {VSS csa vs ACC VREF cd holdb shareb VDD}
    set block(east) [switches 42.2 1 11.05 $east_columns $tracks]
    set block(west) [switches -41.0 -1 -8.95 $west_columns [string map {csa csb} $tracks] {-45.0 -39.0}]
    foreach side {east west} {
        dict for {net y} [dict get $block($side) track] { set track($side,$net) $y }
        set points($side) [dict get $block($side) points]
        foreach {net at} [dict get $block($side) gates] {
            lassign $at x y
            riser $x $y $bus($net) [list $bus($net)]
            lappend taps($net) $x
        }
        set rail($side,VSS) [dict get $block($side) rail_vss]
        set rail($side,VDD) [dict get $block($side) rail_vdd]
    }

    # array pins: each Cs line runs on to a stack whose TopMetal1 keeps 1.65
    # um from the Ca or Cd bus beside it (1.0 + 0.95 + 1.65 = 3.6 from the
    # bus's centre); the Cd and Ca buses drop to their tracks
    rect m7 38.4 9.0 40.75 11.0
    plate {39.8 10.0} 7
    dict lappend points(east) csa 39.8
    rect m7 -39.55 -11.0 -37.2 -9.0
    plate {-38.6 -10.0} 7
    dict lappend points(west) csb -38.6
    rect m6 35.2 8.0 37.2 9.0
    plate [list 36.2 $track(east,cd)]
    dict lappend points(east) cd 36.2
    plate [list -35.0 $track(west,ACC)]
    dict lappend points(west) ACC -35.0
    plate {-35.0 -24.3} 6 4
    riser -35.0 -24.3 $bus(ACC) [list $bus(ACC)]

    # risers at column centres; VREF runs on down to its pin
    riser 42.2 $upper(vs) $bus(vs) [list $upper(vs) $track(east,vs) $bus(vs)]
    riser 44.4 $track(east,ACC) $bus(ACC) [list $track(east,ACC) $bus(ACC)]
    riser 46.6 $upper(VREF) $::bottom_edge [list $upper(VREF) $track(east,VREF)]
    riser 48.8 $track(east,VDD) $bus(VDD) [list $track(east,VDD) $bus(VDD)] [list $rail(east,VDD)]
    riser 51.0 $rail(east,VSS) $bus(VSS) [list $track(east,VSS) $bus(VSS)] [list $rail(east,VSS)]
    riser -41.0 $track(west,vs) $bus(vs) [list $track(west,vs) $bus(vs)]
    riser -43.2 $rail(west,VSS) $bus(VSS) [list $bus(VSS)] [list $rail(west,VSS)]
    riser -39.6 $rail(west,VDD) $bus(VDD) [list $bus(VDD)] [list $rail(west,VDD)]
    foreach {side net x} {east vs 42.2 east ACC 44.4 east VREF 46.6 east VDD 48.8 east VSS 51.0 west vs -41.0} {
        dict lappend points($side) $net $x
    }

    # ACC runs on to the comparator's INP, which the core joins at 56.7
    dict lappend points(east) ACC 56.7
    foreach side {east west} {
        dict for {net xs} $points($side) { track $track($side,$net) $xs }
    }

    # the array's Metal5 sheet to VSS, below and above
    foreach x {-30.0 -10.0 10.0 30.0} {
        via 4 [list $x -34.6]
        riser $x -34.6 $bus(VSS) [list $bus(VSS)]
    }
    foreach x {-20.0 12.62 25.0} {
        via 4 [list $x 34.6]
        riser $x 34.6 $upper(VSS) [list $upper(VSS)]
    }

    # bus: phases and controls from their first tap to the axis, supplies
    # over the whole width
    foreach net {PH1 PH1B PH2 PH2B PH1G PH1GB PH2G PH2GB HOLD SHARE CLR} {
        track $bus($net) [list {*}$taps($net) $axis]
    }
    track $bus(ACC) {-35.0 44.4}
    track $bus(vs) {-41.0 42.2}
    foreach net {VDD VSS} {
        track $bus($net) [list $edge $axis] 1.0
    }

    # divider and threshold resistors, 0.5 um wide, in rows 1.2 um apart
    # over the array; xrvt1 is five 64 um pieces (5 x 64 = 320) that snake
    # from the stack on the west to vt1_5 on the east, beside the ends of
    # xrvt3 and xrvt2 at VTH; the rows end at contacts 64 + 0.56 um apart
    set row0 38.2
    set start -30.0
    set finish [+ $start 64.56]
    if {$kind eq "n"} { lassign {15 25} top_length bottom_length } else { lassign {14 26} top_length bottom_length }
    set middle [expr {$start + $top_length + 0.56 + 0.75}]
    set ::extblock {}
    set pieces [list \
        0 xrvt1_1 64 $start \
        1 xrvt1_2 64 $start \
        2 xrvt1_3 64 $start \
        3 xrvt1_4 64 $start \
        4 xrvt1_5 64 $start \
        5 xrvt3 64 $start \
        6 xrvt2 30 [- $finish 30.56] \
        7 xrtop $top_length $start \
        7 xrbot $bottom_length [+ $middle 0.75] \
    ]
    foreach {row name length x} $pieces {
        set row_y($row) [expr {$row0 + 1.2 * $row}]
        resistor $name $length $x $row_y($row)
    }
    property MASKHINTS_EXTBLOCK $::extblock
    # row ends joined on Metal1, VTH over rows 5 and 6
    foreach {x from to} [list $finish 0 1 $start 1 2 $finish 2 3 $start 3 4 $finish 5 6] {
        wire m1 [list $x $row_y($from)] [list $x $row_y($to)] 0.26
    }
    wire m1 [list [- $middle 0.75] $row_y(7)] [list [+ $middle 0.75] $row_y(7)] 0.26

    # ends out to the stack, the tracks and the risers
    foreach row {0 5 7} {
        wire m1 [list [- $start 1.0] $row_y($row)] [list $start $row_y($row)] 0.26
        stack [list [- $start 1.0] $row_y($row)] 1 3
    }
    wire m1 [list $finish $row_y(5)] [list [+ $finish 1.04] $row_y(5)] 0.26
    stack [list [+ $finish 1.04] $row_y(5)] 1 3
    link [list [- $finish 30.56] $row_y(6)] $upper(VREF)
    link [list $middle $row_y(7)] $upper(vs)
    stack [list 12.62 $row_y(7)] 1 4

    # stack: thick-oxide devices with all gate contacts on one line, which
    # ENB runs straight along, in a ring of substrate taps; the cell's mask
    # hint makes one ThickGateOx region of the ring and all it holds
    set gate_y 44.3
    set devices {
        xmsw sg13_hv_pmos 8 0.4 2 -46.6
        xmenp sg13_hv_pmos 0.5 0.4 1 -44.2
        xmenn sg13_hv_nmos 0.5 0.45 1 -41.6
        xmvt3 sg13_hv_nmos 4 0.45 1 -39.4
    }
    if {$kind eq "n"} {
        lappend devices xmd sg13_hv_nmos 0.3 0.45 1 -37.2
    } else {
        lappend devices xmd sg13_hv_pmos 0.6 0.4 1 -36.6
    }
    # the supply leg's switch goes east of the diode, its diffusion (-33.8 +-
    # 0.57) 1.07 um clear of the pmos diode's n-well at -35.44 and 0.69 um
    # clear of the ring's taps at -32.4 +- 0.15
    lappend devices xmvt1 sg13_hv_nmos 1 0.45 1 -33.8
    foreach {name type w l nf x} $devices {
        device $name $type $w $l $nf $x [expr {$gate_y - double($w) / $nf / 2.0 - 0.22}] top
    }
    set inner(top) 38.2
    set inner(en) 39.0
    set inner(tap) 38.9
    set inner(vt1_5) $row_y(4)
    set inner(vtg) $row_y(5)
    set inner(vth) $row_y(6)
    set inner(vx) $row_y(7)
    set ring {-49.2 37.2 -32.4 45.6}

    # ENB along the gate line and up to its track
    wire m1 [gate xmsw -0.39] [gate xmenn] 0.16
    link {-43.0 44.3} $upper(ENB)

    # VDDIO, from the n-well tap under the pmos up to its track
    foreach i {0 1 2} { strip [contact xmsw $i] 1.7 }
    rect hvnsc -47.6 [- $inner(tap) 0.08] -43.9 [+ $inner(tap) 0.08]
    rect hvnsd -47.67 [- $inner(tap) 0.15] -43.83 [+ $inner(tap) 0.15]
    rect m1 -47.6 [- $inner(tap) 0.13] -43.9 [+ $inner(tap) 0.13]
    rect nwell -48.3 [- $inner(tap) 0.77] -43.04 [+ $gate_y 0.4]
    via 1 [contact xmenp 0]
    foreach at [list [contact xmsw 0] [contact xmsw 2] [contact xmenp 0]] {
        lassign $at x
        via 1 [list $x $inner(tap)]
        wire m2 [list $x $inner(tap)] [list $x $upper(VDDIO)]
        via 2 [list $x $upper(VDDIO)]
    }

    # top, from the switch's middle finger and the diode to xrvt1
    set diode_top [contact xmd 0]
    set diode_vx [contact xmd 1]
    if {$kind eq "n"} {
        lassign $diode_top x y
        rect m1 [- $x 0.13] $y [+ $x 0.13] [+ $gate_y 0.08]
        rect m1 $x [- $gate_y 0.08] [lindex [gate xmd] 0] [+ $gate_y 0.08]
        via 1 $diode_top
        lassign $diode_vx x y
        wire m1 $diode_vx [list $x [- $y 0.35]] 0.26
    } else {
        # the pmos diode's own n-well, tied to its source
        set well_y 42.9
        lassign $diode_top x
        rect hvnsc [- $x 0.08] [- $well_y 0.08] [+ $x 0.08] [+ $well_y 0.08]
        rect hvnsd [- $x 0.32] [- $well_y 0.15] [+ $x 0.32] [+ $well_y 0.15]
        rect m1 [- $x 0.13] [- $well_y 0.13] [+ $x 0.13] [lindex $diode_top 1]
        rect nwell [- $x 0.94] [- $well_y 0.77] -35.44 [+ $gate_y 0.4]
        lassign $diode_vx x y
        rect m1 [- $x 0.13] $y [+ $x 0.13] [+ $gate_y 0.08]
        rect m1 [lindex [gate xmd] 0] [- $gate_y 0.08] $x [+ $gate_y 0.08]
        wire m1 $diode_vx [list $x [- $y 0.3]] 0.26
        set diode_top [list [lindex $diode_top 0] $well_y]
        via 1 $diode_top
    }
    lassign [contact xmsw 1] x
    wire m2 [list $x [lindex [contact xmsw 1] 1]] [list $x $inner(top)]
    via 2 [list $x $inner(top)]
    wire m2 $diode_top [list [lindex $diode_top 0] $inner(top)]
    via 2 [list [lindex $diode_top 0] $inner(top)]
    wire m3 [list $x $inner(top)] [list [- $start 1.0] $inner(top)]

    # vx, from the diode up to the divider
    via 1 $diode_vx
    lassign $diode_vx x
    wire m2 $diode_vx [list $x $inner(vx)]
    via 2 [list $x $inner(vx)]
    wire m3 [list $x $inner(vx)] [list [- $start 1.0] $inner(vx)]

    # en, from both inverter drains to the gates of both threshold switches;
    # xmvt1's tap sits 1.1 um west of its gate to clear its drain's via
    set en_x -40.5
    set en_tap [gate xmvt1 -1.1]
    wire m1 [gate xmvt3] [list $en_x $gate_y] 0.16
    wire m1 [gate xmvt1] $en_tap 0.16
    foreach at [list [contact xmenp 1] [contact xmenn 1] [list $en_x $gate_y] $en_tap] {
        lassign $at x
        via 1 $at
        wire m2 $at [list $x $inner(en)]
        via 2 [list $x $inner(en)]
    }
    wire m3 [list [lindex [contact xmenp 1] 0] $inner(en)] [list [lindex $en_tap 0] $inner(en)]

    # vtg, from the ground leg's switch to xrvt3
    lassign [contact xmvt3 1] x
    via 1 [list $x 43.6]
    wire m2 [list $x 43.6] [list $x $inner(vtg)]
    via 2 [list $x $inner(vtg)]
    wire m3 [list $x $inner(vtg)] [list [- $start 1.0] $inner(vtg)]

    # vt1_5 and VTH, from the supply leg's switch east over rows 4 and 6 to
    # the ends of xrvt1_5 and xrvt2
    foreach {i net} {0 vt1_5 1 vth} {
        set at [contact xmvt1 $i]
        link $at $inner($net)
        wire m3 [list [lindex $at 0] $inner($net)] [list $finish $inner($net)]
        stack [list $finish $inner($net)] 1 3
    }

    # sources to the ring, the ring up to VSS
    foreach name {xmenn xmvt3} {
        set at [contact $name 0]
        wire m1 $at [list [lindex $at 0] [lindex $ring 1]] 0.26
    }
    box values {*}$ring
    sg13g2::hvsubconn_guard_draw
    link [list -35.0 [lindex $ring 3]] $upper(VSS)
    lassign $ring x1 y1 x2 y2
    property MASKHINTS_THKOX "[- $x1 0.7] [- $y1 0.7] [+ $x2 0.7] [+ $y2 0.7]"

    # threshold decoupling over the comparator: bottom plates abut, top
    # plates on a TopMetal1 strap to a TopVia1 beside them
    capacitor xcvt1 $cap_x 26.0
    capacitor xcvt2 $cap_x 32.2
    rect m6 [- $cap_x 2.3] 28.0 [+ $cap_x 2.3] 30.2
    rect m6 $cap_x 28.28 [+ $vth_x 0.82] 29.92
    plate [list $vth_x 29.1] 6 4
    riser $vth_x 29.1 $upper(VTH) [list $upper(VTH)]
    via 4 [list [- $cap_x 2.7] 29.1]
    riser [- $cap_x 2.7] 29.1 $upper(VSS) [list $upper(VSS)]

    # upper tracks
    wire m3 [list [+ $finish 1.04] $upper(VTH)] [list $vth_x $upper(VTH)]
    wire m3 [list [- $finish 30.56] $upper(VREF)] [list 46.6 $upper(VREF)]
    wire m3 [list $middle $upper(vs)] [list 42.2 $upper(vs)]
    wire m3 [list $edge $upper(ENB)] [list $axis $upper(ENB)] 0.3
    foreach net {VDDIO VSS} {
        wire m3 [list $edge $upper($net)] [list $axis $upper($net)] 1.0
    }

    # ports, in the order of the schematic
    ports [list \
        ENB m3 [+ $edge 0.1] $upper(ENB) \
        HOLD m3 [- $axis 0.1] $bus(HOLD) \
        CLR m3 [- $axis 0.1] $bus(CLR) \
        SHARE m3 [- $axis 0.1] $bus(SHARE) \
        PH1 m3 [- $axis 0.1] $bus(PH1) \
        PH1B m3 [- $axis 0.1] $bus(PH1B) \
        PH2 m3 [- $axis 0.1] $bus(PH2) \
        PH2B m3 [- $axis 0.1] $bus(PH2B) \
        PH1G m3 [- $axis 0.1] $bus(PH1G) \
        PH1GB m3 [- $axis 0.1] $bus(PH1GB) \
        PH2G m3 [- $axis 0.1] $bus(PH2G) \
        PH2GB m3 [- $axis 0.1] $bus(PH2GB) \
        VREF m4 46.6 [+ $::bottom_edge 0.1] \
        ACC m3 0.0 $bus(ACC) \
        VTH m3 60.0 $upper(VTH) \
        VDD m3 [+ $edge 0.3] $bus(VDD) \
        VDDIO m3 [+ $edge 0.3] $upper(VDDIO) \
        VSS m3 [+ $edge 0.3] $bus(VSS) \
    ]
}

# phase generator

proc phase {} {

    # floorplan in um: centred on the core's axis and over its bus, the logic
    # row, the four delay resistors over it and their capacitors on top,
    # under the comparators
    set rail_vdd -37.6
    set row_p -36.2
    set row_n -31.3
    set rail_vss -29.9
    set jog_y -34.0
    set west -37.2
    set east 37.2

    array set bus $::bus_tracks

    # logic row: columns 1.5 um apart, 2.25 um beside a transmission gate,
    # whose two gates go out on their own jogs of 0.75 um; the other columns
    # join their gates on Metal1 and jog 0.45 um to the source side; a nor is
    # column a then b with parallel nmos and series pmos, a nand the reverse
    set columns {
        inv xmclk_n 0.3 xmclk_p 0.5 0.2 CLK clk_b
        nora xmone_na 0.3 xmone_pa 0.8 0.2 clk_b one
        norb xmone_nb 0.3 xmone_pb 0.8 0.2 two_late one
        nora xmtwo_nb 0.3 xmtwo_pb 0.8 0.2 one_late two
        norb xmtwo_nc 0.3 xmtwo_pc 0.8 0.2 CLK two
        inv xmdelay1b_n 0.3 xmdelay1b_p 0.5 0.2 delay1_c one_late
        inv xmdelay2b_n 0.3 xmdelay2b_p 0.5 0.2 delay2_c two_late
        tg xmmpass_n 0.3 xmmpass_p 0.3 0.13 {CLK clk_b} {EN mstore}
        inv xmsettled_b_n 0.3 xmsettled_b_p 0.5 0.2 mstore settled_b
        inv xmsettled_n 0.3 xmsettled_p 0.5 0.2 settled_b settled
        inv xmmkeep_n 0.3 xmmkeep_p 0.3 0.5 settled_b mkeep
        tg xmmhold_n 0.3 xmmhold_p 0.3 0.13 {clk_b CLK} {mkeep mstore}
        nora xmopen_na 0.3 xmopen_pa 0.8 0.2 CLK open
        norb xmopen_nb 0.3 xmopen_pb 0.8 0.2 one open
        inv xmopen_b_n 0.3 xmopen_b_p 0.5 0.2 open open_b
        tg xmpass_n 0.3 xmpass_p 0.3 0.13 {open open_b} {settled store}
        inv xmenable_b_n 0.3 xmenable_b_p 0.5 0.2 store enable_b
        inv xmenable_n 0.3 xmenable_p 0.5 0.2 enable_b enable
        inv xmkeep_n 0.3 xmkeep_p 0.3 0.5 enable_b keep
        tg xmhold_n 0.3 xmhold_p 0.3 0.13 {open_b open} {keep store}
        inv xmph1b_n 0.5 xmph1b_p 1 0.2 one PH1B
        inv xmone_b_n 0.3 xmone_b_p 0.5 0.2 one one_b
        inv xmph1_n 0.5 xmph1_p 1 0.2 one_b PH1
        inv xmph2b_n 0.5 xmph2b_p 1 0.2 two PH2B
        inv xmtwo_b_n 0.3 xmtwo_b_p 0.5 0.2 two two_b
        inv xmph2_n 0.5 xmph2_p 1 0.2 two_b PH2
        inv xmdelay1a_n 0.3 xmdelay1a_p 0.5 0.2 PH1 delay1_r
        inv xmdelay2a_n 0.3 xmdelay2a_p 0.5 0.2 PH2 delay2_r
        nanda xmph1gb_na 0.8 xmph1gb_pa 1 0.2 one PH1GB
        nandb xmph1gb_nb 0.8 xmph1gb_pb 1 0.2 enable PH1GB
        inv xmph1g_n 0.5 xmph1g_p 1 0.2 PH1GB PH1G
        nanda xmph2gb_na 0.8 xmph2gb_pa 1 0.2 two PH2GB
        nandb xmph2gb_nb 0.8 xmph2gb_pb 1 0.2 settled PH2GB
        inv xmph2g_n 0.5 xmph2g_p 1 0.2 PH2GB PH2G
        inv xmtail1a_n 0.3 xmtail1a_p 0.5 0.2 PH1G tail1_r
        inv xmtail2a_n 0.3 xmtail2a_p 0.5 0.2 PH2G tail2_r
        inv xmtail1b_n 0.3 xmtail1b_p 0.5 0.2 tail1_c tail1
        inv xmtail2b_n 0.3 xmtail2b_p 0.5 0.2 tail2_c tail2
        nanda xmafter1_na 0.4 xmafter1_pa 0.5 0.2 tail1 after1_b
        nandb xmafter1_nb 0.4 xmafter1_pb 0.5 0.2 PH1GB after1_b
        nanda xmafter2_na 0.4 xmafter2_pa 0.5 0.2 tail2 after2_b
        nandb xmafter2_nb 0.4 xmafter2_pb 0.5 0.2 PH2GB after2_b
        nanda xmstb_na 1.6 xmstb_pa 1.6 0.2 after1_b STB
        nandb xmstb_nb 1.6 xmstb_pb 1.6 0.2 after2_b STB
    }

    # 44 columns, four of them transmission gates: 35 x 1.5 + 8 x 2.25 = 70.5
    # um from the first to the last, centred on the axis
    set x -35.25
    set last ""
    foreach {kind n wn p wp lp inputs output} $columns {
        if {$last ne ""} {
            set x [expr {$x + ($kind eq "tg" || $last eq "tg" ? 2.25 : 1.5)}]
        }
        set column($n) $x
        device $n sg13_lv_nmos $wn 0.13 1 $x $row_n bottom
        device $p sg13_lv_pmos $wp $lp 1 $x $row_p top
        if {$kind eq "tg"} {
            lassign $inputs gate_n gate_p
            set at_n [list [- $x 0.75] [lindex [gate $n] 1]]
            set at_p [list [+ $x 0.75] [lindex [gate $p] 1]]
            wire m1 [gate $n] $at_n 0.16
            wire m1 [gate $p] $at_p 0.16
            lappend pins($gate_n) [list at $at_n]
            lappend pins($gate_p) [list at $at_p]
            lassign $output left right
            lappend pins($left) [list drain $n 0] [list drain $p 0]
            lappend pins($right) [list drain $n 1] [list drain $p 1]
        } else {
            set jog [expr {[string match nand* $kind] ? 0.45 : -0.45}]
            wire m1 [gate $n] [gate $p]
            wire m1 [list $x $jog_y] [list [+ $x $jog] $jog_y] 0.16
            lappend pins($inputs) [list at [list [+ $x $jog] $jog_y]]
        }
        switch $kind {
            inv {
                rail $n 0 $rail_vss
                rail $p 0 $rail_vdd
                lappend pins($output) [list drain $n 1] [list drain $p 1]
            }
            nora {
                rail $n 0 $rail_vss
                rail $p 0 $rail_vdd
                lappend pins($output) [list drain $n 1]
            }
            norb {
                rail $n 1 $rail_vss
                lappend pins($output) [list drain $p 1]
            }
            nanda {
                rail $p 0 $rail_vdd
                lappend pins($output) [list drain $n 0]
            }
            nandb {
                rail $n 1 $rail_vss
                rail $p 1 $rail_vdd
                lappend pins($output) [list drain $p 0]
            }
        }

        # a nor's nmos share their drain and its pmos their inner node, a
        # nand the other way round
        if {$kind in {norb nandb}} {
            wire m1 [contact $previous_n 1] [contact $n 0] 0.16
            wire m1 [contact $previous_p 1] [contact $p 0] 0.16
        }
        set previous_n $n
        set previous_p $p
        set last $kind
    }

    # nets that leave the row, each on a Metal4 riser beside its column:
    # down to a bus track, up to a resistor row, or up from a pin under the
    # bus
    set exits {
        CLK xmclk_n 0 pin
        EN xmmpass_n 0 pin
        PH1B xmph1b_n 0.75 bus
        PH1 xmph1_n 0.75 bus
        PH2B xmph2b_n 0.75 bus
        PH2 xmph2_n 0.75 bus
        PH1GB xmph1gb_nb 0.75 bus
        PH1G xmph1g_n 0.75 bus
        PH2GB xmph2gb_nb 0.75 bus
        PH2G xmph2g_n 0.75 bus
        STB xmstb_na 0.75 bus
        delay1_r xmdelay1a_n 0.75 up
        delay2_r xmdelay2a_n 0.75 up
        tail1_r xmtail1a_n 0.75 up
        tail2_r xmtail2a_n 0.75 up
        delay1_c xmdelay1b_n 0 up
        delay2_c xmdelay2b_n 0 up
        tail1_c xmtail1b_n 0 up
        tail2_c xmtail2b_n 0 up
    }
    foreach {net name offset way} $exits {
        set riser($net) [+ $column($name) $offset]
        lappend pins($net) [list riser $riser($net)]
    }

    # Metal3 levels 0.45 um apart from the pmos row up; nets that do not
    # overlap share a level
    set levels {
        {two PH2G tail1_c tail2_c after1_b}
        {one PH2GB}
        {two_late EN settled tail1_r tail2_r tail1 after2_b}
        {CLK enable PH1G tail2 STB}
        {clk_b open PH1B PH1 PH1GB}
        {one_late mstore open_b one_b PH2B PH2}
        {delay1_c delay2_c settled_b store two_b delay1_r delay2_r}
        {mkeep enable_b}
        {keep}
    }
    set index 0
    foreach nets $levels {
        foreach net $nets { set level($net) [expr {$row_p + 0.3 + 0.45 * $index}] }
        incr index
    }
    foreach net [array names pins] {
        set y $level($net)
        set xs {}
        foreach pin $pins($net) {
            switch [lindex $pin 0] {
                drain {
                    set at [drain [lindex $pin 1] [lindex $pin 2]]
                    link $at $y
                }
                at {
                    set at [lindex $pin 1]
                    link $at $y
                }
                riser {
                    set at [list [lindex $pin 1] $y]
                    via 3 $at
                }
            }
            lappend xs [lindex $at 0]
        }
        track $y $xs
    }

    # rails and taps, one n-well over the pmos row
    box values $west [- $rail_vss 0.08] $east [+ $rail_vss 0.08]
    sg13g2::subconn_draw
    rect m1 $west [- $rail_vss 0.25] $east [+ $rail_vss 0.25]
    rect nsc $west [- $rail_vdd 0.08] $east [+ $rail_vdd 0.08]
    rect nsd [- $west 0.07] [- $rail_vdd 0.15] [+ $east 0.07] [+ $rail_vdd 0.15]
    rect m1 $west [- $rail_vdd 0.25] $east [+ $rail_vdd 0.25]
    rect nwell [- $west 0.4] [- $rail_vdd 0.55] [+ $east 0.4] [+ $row_p 1.2]

    # delay resistors, one 70 um piece a row, each with its capacitor end
    # next to the inverter that reads it
    set ::extblock {}
    set rows {
        xrdelay1 -28.4 delay1_c delay1_r
        xrdelay2 -27.2 delay2_c delay2_r
        xrtail1 -26.0 tail1_r tail1_c
        xrtail2 -24.8 tail2_r tail2_c
    }
    foreach {name y west_net east_net} $rows {
        lassign [resistor $name 70 -35.28 $y] west_end east_end
        foreach net [list $west_net $east_net] at [list $west_end $east_end] {
            stack $at 1 3
            wire m3 $at [list $riser($net) $y]
            set row($net) $y
        }
    }
    property MASKHINTS_EXTBLOCK $::extblock

    # delay capacitors: top plates on TopMetal1 straps to a TopVia1 on their
    # riser, bottom plates down to the substrate rail; xctail2's strap goes
    # round the north side of xctail1
    set caps {
        xcdelay1 4 -33.0 -14.5 delay1_c -14.5 -34.9 -16.5
        xcdelay2 4 -21.0 -20.5 delay2_c -20.5 -19.0 -22.6
        xctail1 10 17.5 -17.0 tail1_c -17.0 14.0 -22.0
        xctail2 10 5.5 -17.0 tail2_c -9.5 1.0 -22.0
    }
    foreach {name size x y net strap_y plate_x plate_y} $caps {
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w $size l $size
        select cell $name
        lassign [box values] llx lly urx ury
        move to [expr {$x - ($urx - $llx) / 2.0}] [expr {$y - ($ury - $lly) / 2.0}]
        select clear
        set to $riser($net)
        if {$strap_y != $y} {
            rect m6 [- $x 0.82] $y [+ $x 0.82] [+ $strap_y 0.82]
        }
        set reach [expr {$to > $x ? 0.63 : -0.63}]
        rect m6 [min $x [+ $to $reach]] [- $strap_y 0.82] [max $x [+ $to $reach]] [+ $strap_y 0.82]
        plate [list $to $strap_y] 6 4
        via 4 [list $plate_x $plate_y]
        riser $plate_x $plate_y $rail_vss {} [list $rail_vss]
        set top($net) $strap_y
    }

    # risers; each bus one ends on a patch of its track, so that the cell
    # also passes its checks alone
    foreach {net name offset way} $exits {
        set x $riser($net)
        switch $way {
            bus {
                riser $x $level($net) $bus($net) [list $level($net) $bus($net)]
                rect m3 [- $x 0.4] [- $bus($net) 0.1] [+ $x 0.4] [+ $bus($net) 0.1]
            }
            pin {
                riser $x $::bottom_edge $level($net) [list $level($net)]
            }
            up {
                set end [expr {[info exists top($net)] ? $top($net) : $row($net)}]
                riser $x $level($net) $end [list $level($net) $row($net)]
            }
        }
    }

    # supplies down to the bus at both ends
    foreach {x net rail} [list -36.85 VDD $rail_vdd 36.25 VDD $rail_vdd -36.25 VSS $rail_vss 36.85 VSS $rail_vss] {
        riser $x $rail $bus($net) [list $bus($net)] [list $rail]
        rect m3 [- $x 0.4] [- $bus($net) 0.1] [+ $x 0.4] [+ $bus($net) 0.1]
    }

    # ports, in the order of the schematic
    set names {}
    foreach net {CLK EN} { lappend names $net m4 $riser($net) [+ $::bottom_edge 0.1] }
    foreach net {PH1 PH1B PH2 PH2B PH1G PH1GB PH2G PH2GB STB} { lappend names $net m3 $riser($net) $bus($net) }
    lappend names VDD m1 0.0 $rail_vdd VSS m1 0.0 $rail_vss
    ports $names
}

# detector and comparator core

proc core {} {

    # floorplan in um: the core's axis is x = 0; the arrays of the two
    # detectors are centred 97 um either side, the pmos one mirrored; between
    # them the comparators, mirrored, with the phase generator under them;
    # the bus runs along the bottom and the stack supplies along the top
    array set bus $::bus_tracks
    set array_x 97.0
    # comparator origins 21 um off the axis, 76 - 97 in the detector's own
    # frame, and 1.1 um up, so that INP (8 um over the origin) lies on the
    # ACC track at 9.1
    set comp_x 21.0
    set comp_y 1.1
    set edge -147.5
    set top_y 53.0
    set upper(ENB) 49.2
    set upper(VDDIO) 50.2

    foreach {cell name orientation x y} [list \
        espel_ndet xndet 0 -$array_x 0 \
        espel_pdet xpdet h $array_x 0 \
        espel_phase xphase 0 0 0 \
        espel_comp xcompn 0 -$comp_x $comp_y \
        espel_comp xcompp h $comp_x $comp_y \
    ] {
        box values 0 0 0 0
        getcell $cell $orientation child 0 0 parent $x $y
        identify $name
        select clear
    }

    # each side in the detector's frame, x growing toward the axis: a
    # detector point x lies at side * (97 - x), a comparator one at
    # side * (21 - x)
    foreach side {-1 1} {
        set det [list apply {{side x} { expr {$side * (97.0 - $x)} }} $side]
        set comp [list apply {{side x} { expr {$side * (21.0 - $x)} }} $side]

        # ACC from the switches' track into INP, VTH down from the
        # decoupling to INN
        wire m3 [list [{*}$det 56.7] 9.1] [list [{*}$comp -13.0] 9.1]
        set vth [{*}$det 92.5]
        riser $vth 29.1 9.1 {9.1}
        wire m3 [list $vth 9.1] [list [{*}$comp 13.0] 9.1]

        # output up to its pin on the top edge
        set out [{*}$det 93.5]
        wire m3 [list [{*}$comp 15.3] 13.2] [list $out 13.2]
        riser $out 13.2 $top_y {13.2}

        # strobe from the bus into CLK, supplies into the rails' ends
        set clk [{*}$det 59.2]
        riser $clk $bus(STB) 13.2 [list $bus(STB) 13.2]
        wire m3 [list $clk 13.2] [list [{*}$comp -13.3] 13.2]
        set vdd [{*}$det 58.0]
        riser $vdd $bus(VDD) 12.1 [list $bus(VDD)] {12.1}
        wire m1 [list $vdd 12.1] [list [{*}$comp -13.3] 12.1] 0.5
        set vss [{*}$det 58.6]
        riser $vss $bus(VSS) -5.5 [list $bus(VSS)] {-5.5}
        wire m1 [list $vss -5.5] [list [{*}$comp -13.3] -5.5] 0.5
    }
    track $bus(STB) [list [- 59.2 $array_x] [- $array_x 59.2]]

    # the controls leave their tracks for pins on the bottom edge, beside
    # those of the phase generator
    foreach {net x} {HOLD -12.0 SHARE -10.0 CLR -8.0} {
        riser $x $bus($net) $::bottom_edge [list $bus($net)]
    }

    # ports, in the order of the schematic, each on a patch of its own net
    set index 0
    foreach {name layer x y} [list \
        ENB m3 $edge $upper(ENB) \
        HOLD m4 -12.0 $::bottom_edge \
        CLR m4 -8.0 $::bottom_edge \
        SHARE m4 -10.0 $::bottom_edge \
        GCLK m4 -35.25 $::bottom_edge \
        CNT m4 -24.0 $::bottom_edge \
        VREFN m4 [- 46.6 $array_x] $::bottom_edge \
        VREFP m4 [- $array_x 46.6] $::bottom_edge \
        CMPN m4 [- 93.5 $array_x] $top_y \
        CMPP m4 [- $array_x 93.5] $top_y \
        VDD m3 $edge $bus(VDD) \
        VDDIO m3 $edge $upper(VDDIO) \
        VSS m3 $edge $bus(VSS) \
    ] {
        if {$layer eq "m3"} {
            rect m3 $x [- $y 0.1] [+ $x 0.8] [+ $y 0.1]
            set x [+ $x 0.1]
        } else {
            set inward [expr {$y < 0 ? 0.8 : -0.8}]
            rect m4 [- $x 0.1] [min $y [+ $y $inward]] [+ $x 0.1] [max $y [+ $y $inward]]
            set y [+ $y [/ $inward 8.0]]
        }
        box values [- $x 0.05] [- $y 0.05] [+ $x 0.05] [+ $y 0.05]
        label $name c $layer
        select area label
        port make [incr index]
        select clear
    }
}

foreach {cell draw} {
    espel_comp comparator
    espel_capgrid capgrid
    espel_ndet {detector n}
    espel_pdet {detector p}
    espel_phase phase
    espel_core core
} {
    load $cell -silent
    {*}$draw
}
catch {cellname delete (UNNAMED)}
writeall force

# Magic drops the pSD of an rppd cell that it writes to GDS a second time in
# one session, so the core, which holds every resistor, goes out first
foreach cell {espel_core espel_comp espel_capgrid} {
    load $cell
    gds write ../$cell.gds
}

layout_end
