namespace path {::tcl::mathop ::tcl::mathfunc}

# session

# each script draws in a folder of its own under build/layout, emptied first,
# because Magic loads a cell from disk before it makes a new one; the GDS
# goes one level up
proc layout_begin {name} {
    set ::saved [list [pwd] [lindex [units] 0] [snap] [drc status]]
    set work [file normalize [file join [file dirname [info script]] .. build layout $name]]
    file delete -force $work
    file mkdir $work
    cd $work
    drc off
    units microns
    snap internal
}

proc layout_end {} {
    lassign $::saved dir saved_units saved_snap saved_drc
    cd $dir
    units $saved_units
    snap $saved_snap
    if {$saved_drc} { drc on } else { drc off }
}

# placement

# the kit's contacts sit 0.19 um from the gate, so fingers repeat every l + 0.38,
# and every extra contact column adds 0.34 um
proc pitch {l {columns 1}} { expr {$l + 0.38 + ($columns - 1) * 0.34} }

# one of the kit's MOS generators, diffusion centred on (x, y), gate contact on one side
proc device {name type w l nf x y pad {columns 1}} {
    set gate [expr {$pad eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    if {$columns > 1} { lappend gate ccols $columns }
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w [expr {double($w) / $nf}] l $l nf $nf \
        conn_gates [expr {$nf > 1}] viasrc 0 viadrn 0 viagate 0 {*}$gate
    findlabel $name/[expr {$nf > 1 ? "D0" : "D"}]
    lassign [box values] first_x first_y
    set centre_x [expr {$first_x + $nf * [pitch $l $columns] / 2.0}]
    select cell $name
    lassign [box values] llx lly
    move to [expr {$llx + $x - $centre_x}] [expr {$lly + $y - $first_y}]
    select clear
    set ::device($name) [list $x $y [expr {double($w) / $nf}] $l $nf $pad $columns]
}

# diffusion contact i, counted from the left
proc contact {name i} {
    lassign $::device($name) x y w l nf pad columns
    list [expr {$x + ($i - $nf / 2.0) * [pitch $l $columns]}] $y
}

# gate contact, w/2 + 0.22 from the centre, or a point dx along its bar
proc gate {name {dx 0}} {
    lassign $::device($name) x y w l nf pad
    set dy [expr {$w / 2.0 + 0.22}]
    list [expr {$x + $dx}] [expr {$pad eq "top" ? $y + $dy : $y - $dy}]
}

proc capacitor {name x y {size 5}} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    select cell $name
    lassign [box values] llx lly urx ury
    move to [expr {$x - ($urx - $llx) / 2.0}] [expr {$y - ($ury - $lly) / 2.0}]
    select clear
}

# wiring

proc rect {layer x1 y1 x2 y2} {
    box values [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2]
    paint $layer
}

# straight wire ending on two points; the pads there cover its ends
proc wire {layer from to {width 0.2}} {
    lassign $from x1 y1
    lassign $to x2 y2
    set h [/ $width 2.0]
    if {abs($x1 - $x2) < 0.001} {
        rect $layer [- $x1 $h] $y1 [+ $x1 $h] $y2
    } else {
        rect $layer $x1 [- $y1 $h] $x2 [+ $y1 $h]
    }
}

# the kit's via from metal n to n+1; its procedures read the box in internal units
proc via {n at {size 0.2}} {
    lassign $at x y
    set h [/ $size 2.0]
    box values [- $x $h] [- $y $h] [+ $x $h] [+ $y $h]
    units internal
    if {$n == 1} { sg13g2::via1_draw horz } else { sg13g2::via${n}_draw }
    units microns
}

# vias from metal a up to metal b; the metal between them is a 0.38 um square
# or a 0.72 um line along the layer's direction, either just over 0.144 um2
proc stack {at a b {shape square}} {
    lassign $at x y
    for {set n $a} {$n < $b} {incr n} {
        via $n $at
        if {$n == $a} continue
        if {$shape eq "square"} {
            lassign {0.19 0.19} hx hy
        } elseif {$n % 2} {
            lassign {0.36 0.1} hx hy
        } else {
            lassign {0.1 0.36} hx hy
        }
        rect m$n [- $x $hx] [- $y $hy] [+ $x $hx] [+ $y $hy]
    }
}

# a column of via1 along a long diffusion contact, one cut across unless it is wider
proc strip {at half {width 0.2}} {
    lassign $at x y
    set w [/ $width 2.0]
    box values [- $x $w] [- $y $half] [+ $x $w] [+ $y $half]
    units internal
    sg13g2::via1_draw horz
    units microns
}

# pin to track: via1 on the pin, a Metal2 stub of at least 0.72 um, via2 on the track
proc link {at track} {
    lassign $at x y
    via 1 $at
    set low [min $y $track]
    set high [max $y $track]
    set short [- 0.72 [- $high $low] 0.29]
    if {$short > 0} {
        set low [- $low [/ $short 2.0]]
        set high [+ $high [/ $short 2.0]]
    }
    rect m2 [- $x 0.1] [- $low 0.145] [+ $x 0.1] [+ $high 0.145]
    via 2 [list $x $track]
}

# a small drain contact gets Metal1 toward its rail, for the minimum area
proc drain {name i} {
    lassign [contact $name $i] x y
    set dy [expr {[lindex $::device($name) 5] eq "bottom" ? 0.35 : -0.35}]
    wire m1 [list $x $y] [list $x [+ $y $dy]] 0.26
    list $x $y
}

proc rail {name i y} {
    lassign [contact $name $i] x from
    wire m1 [list $x $from] [list $x $y] 0.26
}

# Metal4 from y1 to y2, with via3 onto the tracks at ys and a stack down to
# Metal1 on the rails at ys_rail
proc riser {x y1 y2 {ys {}} {ys_rail {}}} {
    wire m4 [list $x $y1] [list $x $y2]
    foreach y $ys { via 3 [list $x $y] }
    foreach y $ys_rail { stack [list $x $y] 1 4 }
}

# Metal3 track over the points that meet it, 0.8 um at least
proc track {y xs {width 0.2}} {
    set from [min {*}$xs]
    set to [max {*}$xs]
    set short [expr {0.8 - ($to - $from)}]
    if {$short > 0} {
        set from [- $from [/ $short 2.0]]
        set to [+ $to [/ $short 2.0]]
    }
    wire m3 [list $from $y] [list $to $y] $width
}

proc ports {names} {
    set index 0
    foreach {name layer x y} $names {
        box values [- $x 0.05] [- $y 0.05] [+ $x 0.05] [+ $y 0.05]
        label $name c $layer
        select area label
        port make [incr index]
        select clear
    }
}

# rppd piece along x, its contacts l + 0.56 apart from (x, y); Magic writes
# no EXTBlock for it, so each piece adds its poly grown by 0.18 um to a list
# that the cell hands to the GDS as a mask hint
proc resistor {name l x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.5 l $l guard 0 bar 0 vias 0
    select cell $name
    rotate 90
    findlabel $name/R2
    lassign [box values] end_x end_y
    select cell $name
    lassign [box values] llx lly
    move to [expr {$llx + $x - $end_x}] [expr {$lly + $y - $end_y}]
    select clear
    set span [expr {$l + 0.56}]
    lappend ::extblock [- $x 0.33] [- $y 0.43] [+ $x $span 0.33] [+ $y 0.43]
    list [list $x $y] [list [+ $x $span] $y]
}

# top plate down to Metal3 or Metal4: TopVia2 from a TopMetal2 line, TopVia1
# onto its own Metal5, then via4 and via3
proc plate {at {from 6} {to 3}} {
    lassign $at x y
    if {$from == 7} { via 6 $at 1.9 }
    via 5 $at 0.62
    via 4 $at
    if {$to == 3} {
        via 3 $at
        rect m4 [- $x 0.19] [- $y 0.19] [+ $x 0.19] [+ $y 0.19]
    }
}
