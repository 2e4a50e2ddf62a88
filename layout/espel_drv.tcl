source [file join [file dirname [info script]] lib.tcl]
layout_begin espel_drv

# floorplan in um: y = 0 is the middle of the PAD bus, the PMOS row lies above
# it and the NMOS row below, each in a double ring; the PG halves of the legs
# run in a row of gate columns along the top, the NG halves along the bottom,
# each over or under its own segment, and the data and enable gates continue
# both rows to the west edge, where the inputs enter; Metal2 and Metal4 run
# vertical, Metal3 and Metal5 horizontal

set row_p 5.2
set row_n -5.2
set unit_pitch 4.4
set strap_half 2.05
# wide lines keep 0.24 um apart where they run side by side (rule Mn.e)
set strap_gap 0.12

# Metal5 of the bands; TopMetal1 is 0.32 um wider all round for TopVia1
set band(PAD) {-1.7 1.7}
set band(VDDIO) {4.3 8.5}
set band(VSS) {-8.1 -4.3}

set gate_line_p 9.1
set gate_line_n -8.7
set rail_pg_vss [+ $row_p 4.7]
set rail_ng_vdd [- $row_n 4.3]

# output units

proc stripes {y0 spec} {
    set y $y0
    set out {}
    foreach {net height} $spec {
        lappend out $net $y [+ $y $height]
        set y [expr {$y + $height + 0.24}]
    }
    return $out
}

# drain and source stripes alternate over the diffusion; a column's Metal2
# widens to 0.62 um in its own stripes, for two via2 across
proc p_unit {name x0 y0} {
    global strap_half strap_gap
    device $name sg13_hv_pmos 16 0.4 4 $x0 $y0 top
    set bands [stripes [- $y0 1.9] {D 0.77 S 0.77 D 0.77 S 0.77}]
    set i 0
    foreach net {S D S D S} {
        set at [contact $name $i]
        lassign $at x
        strip $at 1.85
        rect m2 [- $x 0.2] [- $y0 1.9] [+ $x 0.2] [+ $y0 1.9]
        foreach {band low high} $bands {
            if {$band ne $net} continue
            rect m2 [- $x 0.31] $low [+ $x 0.31] $high
            box values [- $x 0.31] [+ $low 0.045] [+ $x 0.31] [- $high 0.045]
            paint via2
        }
        incr i
    }
    foreach {band low high} $bands {
        rect m3 [- $x0 $strap_half] $low [+ $x0 $strap_half] $high
        if {$band eq "D"} {
            set from [- $x0 $strap_half]
            set to [- $x0 $strap_gap]
        } else {
            set from [+ $x0 $strap_gap]
            set to [+ $x0 $strap_half]
        }
        box values [+ $from 0.05] [+ $low 0.05] [- $to 0.05] [- $high 0.05]
        paint via3
    }
}

# every source and drain has three contact columns under three via1 across;
# the drain stripe lies north, nearest the bus, and the source stripe south,
# over the VSS band, so that each Metal4 strap spans the whole unit
set n_drain {-0.435 2.2}
# down onto the inner ring's stack, to carry a whole column's current
set n_source {-2.5 -0.675}

# the via2 rows keep the pitch and phase of the via1 rows (0.41 um from the
# middle), so a drain column's Metal2 carries the current of at most three
# via1 rows and a source column's of at most five
proc n_unit {name x0 y0} {
    global strap_half n_drain n_source
    device $name sg13_hv_nmos 6.2 0.45 2 $x0 $y0 bottom 3
    lassign [lmap offset [concat $n_source $n_drain] { + $y0 $offset }] \
        source_low source_high drain_low drain_high
    foreach i {0 1 2} net {S D S} {
        set at [contact $name $i]
        lassign $at x
        strip $at 1.4 1.02
        if {$net eq "D"} {
            rect m2 [- $x 0.7] [- $y0 1.445] [+ $x 0.7] $drain_high
            box values [- $x 0.51] [- $y0 0.1] [+ $x 0.51] [+ $y0 2.15]
        } else {
            rect m2 [- $x 0.55] [- $y0 2.1] [+ $x 0.55] [+ $y0 1.445]
            box values [- $x 0.51] [- $y0 1.74] [+ $x 0.51] [- $y0 0.72]
        }
        paint via2
    }
    # the source via3 stop 0.29 um short of the via3 of the ring's stack, which
    # would otherwise merge with them into one array
    foreach {low high} [list $source_low $source_high $drain_low $drain_high] \
        bottom [list [+ $source_low 0.4] [+ $drain_low 0.05]] {
        rect m3 [- $x0 $strap_half] $low [+ $x0 $strap_half] $high
        box values [- $x0 [- $strap_half 0.05]] $bottom [+ $x0 [- $strap_half 0.05]] [- $high 0.05]
        paint via3
    }
    rect m4 [- $x0 $strap_half] $source_low [+ $x0 $strap_half] $source_high
}

proc ring {type x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    if {$type eq "p"} {
        sg13g2::hvsubconn_guard_draw
    } else {
        suspendall
        tech unlock *
        sg13g2::guard_ring_draw hvnsc hvnsd
        tech revert
        resumeall
    }
}

proc rail_taps {type x1 x2 y} {
    if {$type eq "p"} {
        box values $x1 [- $y 0.08] $x2 [+ $y 0.08]
        sg13g2::hvsubconn_draw
    } else {
        rect hvnsc $x1 [- $y 0.08] $x2 [+ $y 0.08]
        rect hvnsd [- $x1 0.07] [- $y 0.15] [+ $x2 0.07] [+ $y 0.15]
        rect nwell [- $x1 0.77] [- $y 0.77] [+ $x2 0.77] [+ $y 0.77]
    }
    rect m1 $x1 [- $y 0.25] $x2 [+ $y 0.25]
}

# three via1 in a row keep their Metal1 inside a 0.5 um rail; four cuts of
# each via above
proc supply_stack {at a b} {
    lassign $at x y
    for {set n $a} {$n < $b} {incr n} {
        if {$n == 1} {
            box values [- $x 0.515] [- $y 0.1] [+ $x 0.515] [+ $y 0.1]
            units internal
            sg13g2::via1_draw horz
            units microns
            continue
        }
        via $n $at 0.62
        rect m$n [- $x 0.36] [- $y 0.36] [+ $x 0.36] [+ $y 0.36]
    }
}

# gate columns

# a column is {id gate n_name n_w n_nf n_nets p_name p_w p_nf p_nets}, one
# net for each contact: a track net, vss or vdd for a rail, or = for a
# Metal1 join to the last contact of the column before; diffusions stand
# 0.87 um apart, and each gate jogs out into the gap on its right (0.45 um
# right of the middle contact in a 2-finger column)
proc half_width {n_nf p_nf} {
    max [expr {$n_nf * 0.83 / 2.0 + 0.15}] [expr {$p_nf * 0.78 / 2.0 + 0.15}]
}

proc place {x0 specs} {
    set x $x0
    set previous 0
    foreach spec $specs {
        lassign $spec id gate n_name n_w n_nf n_nets p_name p_w p_nf p_nets
        set half [half_width $n_nf $p_nf]
        set x [expr {$x + ($previous > 0 ? $previous + 0.87 : 0) + $half}]
        set ::col($id) [list $x [expr {$n_nf > 1 ? $x + 0.45 : $x + 1.0}]]
        set previous $half
    }
    expr {$x + 1.5}
}

proc add_pins {pins_name specs} {
    upvar $pins_name pins
    foreach spec $specs {
        lassign $spec id gate n_name n_w n_nf n_nets p_name p_w p_nf p_nets
        lassign $::col($id) x gate_x
        dict lappend pins $gate [list gate $gate_x]
        foreach name [list $n_name $p_name] nf [list $n_nf $p_nf] nets [list $n_nets $p_nets] \
            step [list 0.83 0.78] {
            set i 0
            foreach net $nets {
                if {$net ni {vss vdd =}} {
                    dict lappend pins $net [list drain [expr {$x + ($i - $nf / 2.0) * $step}] $name $i]
                }
                incr i
            }
        }
    }
}

# the generator centres a finger on the 5 nm grid and cannot draw one whose
# half width falls between grid points (0.375 um at s = 0.25), so such a
# finger is drawn 5 nm wider and trimmed back on the side away from its pad
proc fine_device {name type w l nf x y pad} {
    set finger [expr {double($w) / $nf}]
    set drawn [expr {ceil($finger * 100.0 - 1e-6) / 100.0}]
    if {abs($drawn - $finger) < 1e-6} {
        device $name $type $w $l $nf $x $y $pad
        return
    }
    device $name $type [expr {$drawn * $nf}] $l $nf $x $y $pad
    set cut [expr {$drawn - $finger}]
    if {[string match *pmos $type]} {
        lassign {hvpdiff hvpmos hvpdc} diffusion channel cut_layer
    } else {
        lassign {hvndiff hvnmos hvndc} diffusion channel cut_layer
    }
    set side [expr {$pad eq "top" ? -1 : 1}]
    set step [pitch $l]
    set half [expr {$nf * $step / 2.0 + 0.15}]
    set edge [expr {$y + $side * $drawn / 2.0}]
    set inner [expr {$edge - $side * $cut}]
    set contact_edge [expr {$edge - $side * 0.07}]
    set contact_inner [expr {$contact_edge - $side * $cut}]
    select cell $name
    edit
    box values [- $x $half] [min $edge $inner] [+ $x $half] [max $edge $inner]
    erase $diffusion
    erase $channel
    for {set j 0} {$j < $nf} {incr j} {
        set poly_x [expr {$x + ($j + 0.5 - $nf / 2.0) * $step}]
        rect poly [- $poly_x [/ $l 2.0]] $edge [+ $poly_x [/ $l 2.0]] $inner
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set contact_x [expr {$x + ($i - $nf / 2.0) * $step}]
        box values [- $contact_x 0.08] [min $contact_edge $contact_inner] \
            [+ $contact_x 0.08] [max $contact_edge $contact_inner]
        erase $cut_layer
        paint $diffusion
        rect m1 [- $contact_x 0.13] $contact_edge [+ $contact_x 0.13] $contact_inner
    }
    select top cell
    edit
}

proc draw_columns {specs y_n y_p y_jog rail_low rail_high} {
    set previous {}
    foreach spec $specs {
        lassign $spec id gate n_name n_w n_nf n_nets p_name p_w p_nf p_nets
        lassign $::col($id) x gate_x
        fine_device $n_name sg13_hv_nmos $n_w 0.45 $n_nf $x $y_n top
        fine_device $p_name sg13_hv_pmos $p_w 0.4 $p_nf $x $y_p bottom
        wire m1 [gate $n_name] [gate $p_name]
        wire m1 [list $x $y_jog] [list $gate_x $y_jog] 0.16
        foreach name [list $n_name $p_name] nets [list $n_nets $p_nets] rail [list $rail_low $rail_high] {
            set i 0
            foreach net $nets {
                if {$net in {vss vdd}} { rail $name $i $rail }
                incr i
            }
        }
        if {$previous ne ""} {
            lassign $previous last_n last_n_nf last_p last_p_nf
            if {[lindex $n_nets 0] eq "="} { wire m1 [contact $last_n $last_n_nf] [contact $n_name 0] 0.16 }
            if {[lindex $p_nets 0] eq "="} { wire m1 [contact $last_p $last_p_nf] [contact $p_name 0] 0.16 }
        }
        set previous [list $n_name $n_nf $p_name $p_nf]
    }
}

# track levels, lowest free first
proc levels {pins} {
    set spans {}
    dict for {net list} $pins {
        set xs {}
        foreach pin $list { lappend xs [lindex $pin 1] }
        lappend spans [list $net [- [min {*}$xs] 0.4] [+ [max {*}$xs] 0.4]]
    }
    set ends {}
    set level {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net from to
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] >= $from} { incr index }
        if {$index == [llength $ends]} { lappend ends $to } else { lset ends $index $to }
        dict set level $net $index
    }
    return $level
}

proc route {pins level y0 y_jog} {
    set ys {}
    dict for {net list} $pins {
        set y [expr {$y0 + 0.45 * [dict get $level $net]}]
        set xs {}
        foreach pin $list {
            lassign $pin kind x name i
            switch $kind {
                drain { link [drain $name $i] $y }
                gate { link [list $x $y_jog] $y }
                riser { via 3 [list $x $y] }
            }
            lappend xs $x
        }
        track $y $xs
        dict set ys $net $y
    }
    return $ys
}

# pre-driver

proc size {w s} { format %.3f [expr {$w * $s}] }

proc columns {list} {
    lmap {a b c d e f g h i j} $list { list $a $b $c $d $e $f $g $h $i $j }
}

# nand, buffer, PG driver, PG sense
proc pg_half {leg s enable} {
    set p leg${leg}_
    columns [list \
        ${p}a nglow$leg ${p}xmn1 [size 3 $s] 1 [list pnand$leg =] ${p}xmp1 [size 1.5 $s] 1 [list vdd pnand$leg] \
        ${p}b datap ${p}xmn2 [size 3 $s] 1 {= =} ${p}xmp2 [size 1.5 $s] 1 {= vdd} \
        ${p}c $enable ${p}xmn3 [size 3 $s] 1 {= vss} ${p}xmp3 [size 1.5 $s] 1 [list vdd pnand$leg] \
        ${p}d pnand$leg ${p}xmn4 [size 2 $s] 1 [list vss pbuf$leg] ${p}xmp4 [size 4 $s] 1 [list vdd pbuf$leg] \
        ${p}e pbuf$leg ${p}xmn5 [size 6 $s] 2 [list vss PG$leg vss] ${p}xmp5 [size 12 $s] 2 [list vdd PG$leg vdd] \
        ${p}f PG$leg ${p}xmn11 [size 1.2 $s] 1 [list vss pglow$leg] ${p}xmp11 [size 4 $s] 1 [list vdd pglow$leg] \
        ${p}g pglow$leg ${p}xmn12 [size 1.2 $s] 1 [list vss pghigh$leg] ${p}xmp12 [size 2.4 $s] 1 [list vdd pghigh$leg] \
    ]
}

# NG sense, NG driver, nand; mirrored, so that nglow and pghigh cross at
# the same ends as in the PG half
proc ng_half {leg s enable} {
    set p leg${leg}_
    columns [list \
        ${p}j NG$leg ${p}xmn10 [size 1.2 $s] 1 [list nglow$leg vss] ${p}xmp10 [size 1.2 $s] 1 [list nglow$leg vdd] \
        ${p}k nnand$leg ${p}xmn9 [size 3 $s] 2 [list vss NG$leg vss] ${p}xmp9 [size 6 $s] 2 [list vdd NG$leg vdd] \
        ${p}l $enable ${p}xmn8 [size 3 $s] 1 {vss =} ${p}xmp8 [size 1.5 $s] 1 [list nnand$leg vdd] \
        ${p}m datan ${p}xmn7 [size 3 $s] 1 {= =} ${p}xmp7 [size 1.5 $s] 1 [list vdd nnand$leg] \
        ${p}n pghigh$leg ${p}xmn6 [size 3 $s] 1 [list = nnand$leg] ${p}xmp6 [size 1.5 $s] 1 {= vdd} \
    ]
}

# nand of enable and a code bit, then an inverter
proc enable_gate {first bit code} {
    lassign [list $first [+ $first 1] [+ $first 2]] a b c
    list \
        e${a} enable xmn$a 0.6 1 [list en_b$bit =] xmp$a 0.6 1 [list vdd en_b$bit] \
        e${b} $code xmn$b 0.6 1 {= vss} xmp$b 0.6 1 {= vdd} \
        e${c} en_b$bit xmn$c 0.6 1 [list vss en$bit] xmp$c 1.2 1 [list vdd en$bit]
}

proc draw {} {
    global row_p row_n unit_pitch strap_half strap_gap band gate_line_p gate_line_n \
        rail_pg_vss rail_ng_vdd n_drain n_source

    # data and p enables at the top, oe and n enables at the bottom
    set control_top [columns [list \
        data D xmn1 1 1 {vss datab} xmp1 2 1 {vdd datab} \
        datab datab xmn2 3 1 {vss datap} xmp2 6 1 {vdd datap} \
        datan datap xmn3 3 1 {vss datan} xmp3 6 1 {vdd datan} \
        {*}[enable_gate 6 p0 PC0] {*}[enable_gate 9 p1 PC1] {*}[enable_gate 12 p2 PC2] \
    ]]
    set control_bottom [columns [list \
        oe OE xmn4 0.5 1 {vss oeb} xmp4 1 1 {vdd oeb} \
        enable oeb xmn5 1 1 {vss enable} xmp5 2 1 {vdd enable} \
        {*}[enable_gate 15 n0 NC0] {*}[enable_gate 18 n1 NC1] {*}[enable_gate 21 n2 NC2] \
    ]]
    set top_end [place 1.0 $control_top]
    set bottom_end [place 1.0 $control_bottom]
    set cross(datan) [+ [lindex $::col(datan) 0] 0.6]
    set cross(enable) [+ [lindex $::col(enable) 0] 0.6]

    # slots west to east; 0.7 um either side of the units for the sense nets
    set legs {
        b 1 enable enable {xmpb1 xmpb2 xmpb3 xmpb4} {xmnb1 xmnb2 xmnb3 xmnb4}
        0 0.25 enp0 enn0 {xmp01} {xmn01}
        1 0.5 enp1 enn1 {xmp11 xmp12} {xmn11 xmn12}
        2 1 enp2 enn2 {xmp21 xmp22 xmp23 xmp24} {xmn21 xmn22 xmn23 xmn24}
    }
    foreach {leg s enp enn pmos nmos} $legs {
        set pg($leg) [pg_half $leg $s $enp]
        set ng($leg) [ng_half $leg $s $enn]
        set width(pg) [place 0 $pg($leg)]
        set width(ng) [place 0 $ng($leg)]
        set slot($leg) [max $width(pg) $width(ng) [expr {[llength $pmos] * $unit_pitch + 1.4}]]
    }
    set x [max [expr {$top_end - ($slot(b) - $width(pg)) / 2.0}] \
        [expr {$bottom_end - ($slot(b) - $width(ng)) / 2.0}] [expr {$cross(enable) + 9.0}]]
    set units {}
    foreach {leg s enp enn pmos nmos} $legs {
        place [expr {$x + ($slot($leg) - $width(pg)) / 2.0}] $pg($leg)
        place [expr {$x + ($slot($leg) - $width(ng)) / 2.0}] $ng($leg)
        set x0 [expr {$x + ($slot($leg) - [llength $pmos] * $unit_pitch + $unit_pitch) / 2.0}]
        set segment($leg) {}
        foreach p $pmos n $nmos {
            lappend units $leg out_$p out_$n $x0
            lappend segment($leg) $x0
            set x0 [+ $x0 $unit_pitch]
        }
        set x [+ $x $slot($leg)]
    }
    set west [lindex $segment(b) 0]
    set east [lindex $segment(2) end]
    set edge_east [+ $east 9.2]

    # output stage

    foreach {leg p n x0} $units {
        p_unit $p $x0 $row_p
        n_unit $n $x0 $row_n
        rect m4 [- $x0 $strap_half] [- $row_p 2.11] [- $x0 $strap_gap] [+ $row_p 1.9]
        rect m4 [- $x0 $strap_half] [+ $row_n [lindex $n_drain 0]] [+ $x0 $strap_half] [- $row_p 2.11]
        rect m4 [+ $x0 $strap_gap] [- $row_p 1.87] [+ $x0 $strap_half] [+ $row_p 3.4]
        rect m4 [+ $x0 $strap_gap] [- $row_n 3.0] [+ $x0 $strap_half] [+ $row_n [lindex $n_source 0]]
    }

    # pmos row: n+ ring in the device well, then a p+ ring
    ring n [- $west 2.5] [- $row_p 2.8] [+ $east 2.5] [+ $row_p 3.1]
    rect nwell [- $west 3.27] [- $row_p 3.57] [+ $east 3.27] [+ $row_p 3.87]
    ring p [- $west 4.1] [- $row_p 4.4] [+ $east 4.1] $rail_pg_vss

    # nmos row: p+ ring, then an n+ ring in a well of its own
    ring p [- $west 2.8] [- $row_n 2.7] [+ $east 2.8] [+ $row_n 2.3]
    set x1 [- $west 4.4]
    set y1 $rail_ng_vdd
    set x2 [+ $east 4.4]
    set y2 [+ $row_n 3.9]
    ring n $x1 $y1 $x2 $y2
    rect nwell [- $x1 0.77] [- $y2 0.77] [+ $x2 0.77] [+ $y2 0.77]
    rect nwell [- $x1 0.77] [- $y1 0.77] [+ $x1 0.77] [+ $y2 0.77]
    rect nwell [- $x2 0.77] [- $y1 0.77] [+ $x2 0.77] [+ $y2 0.77]

    # inner rings to the source straps, gates to their lines
    foreach {leg p n x0} $units {
        supply_stack [list [+ $x0 1.1] [+ $row_p 3.1]] 1 4
        supply_stack [list [+ $x0 1.1] [- $row_n 2.7]] 1 4
        set at [list $x0 [+ $row_p 2.6]]
        wire m1 [gate $p] $at 0.3
        link $at $gate_line_p
        set at [list $x0 [- $row_n 2.15]]
        wire m1 [gate $n] $at 0.3
        link $at $gate_line_n
    }

    # bands
    set band_west [- $west 8.5]
    set band_east [+ $east 8.5]
    foreach net {PAD VDDIO VSS} {
        lassign $band($net) low high
        rect m5 $band_west $low $band_east $high
        box values $band_west $low $band_east $high
        paint via5
        rect m6 [- $band_west 0.32] [- $low 0.32] [+ $band_east 0.32] [+ $high 0.32]
    }
    foreach {leg p n x0} $units {
        set source_from [+ $x0 $strap_gap 0.05]
        set source_to [- [+ $x0 $strap_half] 0.05]
        lassign $band(PAD) low high
        box values [+ [- $x0 $strap_half] 0.05] [+ $low 0.05] $source_to [- $high 0.05]
        paint via4
        box values $source_from [+ [lindex $band(VDDIO) 0] 0.05] $source_to [- [+ $row_p 1.9] 0.05]
        paint via4
        lassign [lmap offset $n_source { + $row_n $offset }] low high
        box values [+ [- $x0 $strap_half] 0.05] [+ $low 0.05] $source_to [- $high 0.05]
        paint via4
    }

    # pre-driver rows

    set pins(pg) {}
    set pins(ng) {}
    add_pins pins(pg) $control_top
    add_pins pins(ng) $control_bottom
    foreach {leg s enp enn pmos nmos} $legs {
        add_pins pins(pg) $pg($leg)
        add_pins pins(ng) $ng($leg)
        set x_first [lindex $segment($leg) 0]
        set x_last [lindex $segment($leg) end]
        set cross(nglow$leg) [- $x_first 2.55]
        set cross(pghigh$leg) [+ $x_last 2.55]

        # gate lines, risen beside the unit nearest the driver
        foreach {net column line} [list PG e $gate_line_p NG k $gate_line_n] {
            set driver [lindex $::col(leg${leg}_$column) 0]
            set best $x_first
            foreach x0 $segment($leg) {
                if {abs($x0 - $driver) < abs($best - $driver)} { set best $x0 }
            }
            set drop($net$leg) [- $best 1.1]
            track $line [list {*}$segment($leg) $drop($net$leg)]
            via 3 [list $drop($net$leg) $line]
        }
        dict lappend pins(pg) PG$leg [list riser $drop(PG$leg)]
        dict lappend pins(ng) NG$leg [list riser $drop(NG$leg)]
        foreach net [list nglow$leg pghigh$leg] {
            dict lappend pins(pg) $net [list riser $cross($net)]
            dict lappend pins(ng) $net [list riser $cross($net)]
        }
    }
    foreach net {datan enable} {
        dict lappend pins(pg) $net [list riser $cross($net)]
        dict lappend pins(ng) $net [list riser $cross($net)]
    }
    foreach net {D PC0 PC1 PC2} { dict lappend pins(pg) $net {edge 0.0} }
    foreach net {OE NC0 NC1 NC2} { dict lappend pins(ng) $net {edge 0.0} }

    # PG row up from its VSS rail, NG row down from its VDDIO rail
    set level(pg) [levels $pins(pg)]
    set used(pg) [+ [max {*}[dict values $level(pg)]] 1]
    set y(pg_n) [+ $rail_pg_vss 2.2]
    set y(pg_jog) [+ $y(pg_n) 2.2]
    set y(pg_track) [+ $y(pg_jog) 0.5]
    set y(pg_p) [expr {$y(pg_track) + 0.45 * ($used(pg) - 1) + 3.9}]
    set y(pg_vdd) [+ $y(pg_p) 3.7]
    set level(ng) [levels $pins(ng)]
    set used(ng) [+ [max {*}[dict values $level(ng)]] 1]
    set y(ng_p) [- $rail_ng_vdd 2.2]
    set y(ng_track) [expr {$y(ng_p) - 2.4 - 0.45 * ($used(ng) - 1)}]
    set y(ng_jog) [- $y(ng_track) 0.5]
    set y(ng_n) [- $y(ng_jog) 2.2]
    set y(ng_vss) [- $y(ng_n) 2.2]

    foreach specs [list $control_top $pg(b) $pg(0) $pg(1) $pg(2)] {
        draw_columns $specs $y(pg_n) $y(pg_p) $y(pg_jog) $rail_pg_vss $y(pg_vdd)
    }
    foreach specs [list $control_bottom $ng(b) $ng(0) $ng(1) $ng(2)] {
        draw_columns $specs $y(ng_n) $y(ng_p) $y(ng_jog) $y(ng_vss) $rail_ng_vdd
    }
    set track_y(pg) [route $pins(pg) $level(pg) $y(pg_track) $y(pg_jog)]
    set track_y(ng) [route $pins(ng) $level(ng) $y(ng_track) $y(ng_jog)]

    # rails and wells; the shared rails stop short of the rings' corner
    # contacts, which they would pass too closely
    set rail_west 0.8
    foreach {from to} [list $rail_west [- $west 4.6] [+ $east 4.6] $edge_east] {
        rail_taps p $from $to $rail_pg_vss
    }
    foreach {from to} [list $rail_west [- $west 4.9] [+ $east 4.9] $edge_east] {
        rail_taps n $from $to $rail_ng_vdd
    }
    rect m1 $rail_west [- $rail_pg_vss 0.25] $edge_east [+ $rail_pg_vss 0.25]
    rect m1 $rail_west [- $rail_ng_vdd 0.25] $edge_east [+ $rail_ng_vdd 0.25]
    rail_taps n $rail_west $edge_east $y(pg_vdd)
    rail_taps p $rail_west $edge_east $y(ng_vss)
    rect nwell [- $rail_west 0.77] [- $y(pg_p) 3.62] [+ $edge_east 0.77] [+ $y(pg_vdd) 0.77]
    rect nwell [- $rail_west 0.77] [- $y(ng_p) 2.12] [+ $edge_east 0.77] [+ $rail_ng_vdd 0.77]

    # nets across the middle
    foreach net [array names cross] {
        set x $cross($net)
        wire m4 [list $x [dict get $track_y(ng) $net]] [list $x [dict get $track_y(pg) $net]]
    }
    foreach {leg s enp enn pmos nmos} $legs {
        wire m4 [list $drop(PG$leg) $gate_line_p] [list $drop(PG$leg) [dict get $track_y(pg) PG$leg]]
        wire m4 [list $drop(NG$leg) $gate_line_n] [list $drop(NG$leg) [dict get $track_y(ng) NG$leg]]
    }

    # supply ties, shared-rail straps, end risers
    foreach {leg p n x0} $units {
        set x [+ $x0 1.1]
        supply_stack [list $x $y(pg_vdd)] 1 4
        wire m4 [list $x $y(pg_vdd)] [list $x [+ $row_p 3.2]] 0.8
        supply_stack [list $x $y(ng_vss)] 1 4
        wire m4 [list $x $y(ng_vss)] [list $x [- $row_n 2.8]] 0.8
    }
    rect m5 $rail_west [- $rail_pg_vss 0.4] $edge_east [+ $rail_pg_vss 0.4]
    rect m5 $rail_west [- $rail_ng_vdd 0.4] $edge_east [+ $rail_ng_vdd 0.4]
    foreach {leg p n x0} $units {
        if {$x0 == [lindex $segment($leg) end]} continue
        supply_stack [list [+ $x0 2.2] $rail_pg_vss] 1 5
        supply_stack [list [+ $x0 2.2] $rail_ng_vdd] 1 5
    }
    foreach {vss vdd} [list [- $west 6.0] [- $west 7.8] [+ $east 6.0] [+ $east 7.8]] {
        wire m4 [list $vss $y(ng_vss)] [list $vss $rail_pg_vss] 1.2
        supply_stack [list $vss $y(ng_vss)] 1 4
        supply_stack [list $vss $rail_pg_vss] 1 5
        lassign $band(VSS) low high
        box values [- $vss 0.55] [+ $low 0.05] [+ $vss 0.55] [- $high 0.05]
        paint via4
        wire m4 [list $vdd $rail_ng_vdd] [list $vdd $y(pg_vdd)] 1.2
        supply_stack [list $vdd $y(pg_vdd)] 1 4
        supply_stack [list $vdd $rail_ng_vdd] 1 5
        lassign $band(VDDIO) low high
        box values [- $vdd 0.55] [+ $low 0.05] [+ $vdd 0.55] [- $high 0.05]
        paint via4
    }

    # every device is sg13_hv, so one thick-oxide region covers the cell
    property MASKHINTS_THKOX "0 [- $y(ng_vss) 0.45] [+ $edge_east 0.77] [+ $y(pg_vdd) 0.77]"

    # ports, in the order of the schematic
    set index 0
    foreach {name row} {D pg OE ng NC0 ng NC1 ng NC2 ng PC0 pg PC1 pg PC2 pg} {
        set at [dict get $track_y($row) $name]
        box values 0.05 [- $at 0.05] 0.15 [+ $at 0.05]
        label $name c m3
        select area label
        port make [incr index]
        select clear
    }
    foreach name {PAD VDDIO VSS} {
        lassign $band($name) low high
        box values $band_west $low $band_east $high
        label $name c m6
        select area label
        port make [incr index]
        select clear
    }
}

load espel_drv -silent
draw
catch {cellname delete (UNNAMED)}
writeall force
load espel_drv
gds write ../espel_drv.gds

layout_end
