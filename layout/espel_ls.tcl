source [file join [file dirname [info script]] lib.tcl]
layout_begin espel_ls

load espel_ls -silent

# floorplan in um from the cell's lower left corner. the thin-oxide input
# inverter stands in a column on the west and the thick-oxide latch fills the
# guard ring east of it, nmos row under pmos row, with the capacitor over the
# pmos row. Metal2 runs vertical and Metal3 horizontal, and the supplies are
# Metal3 rails across the whole cell
set east 12.8
set ring {2.8 0.7 12.1 10.25}
lassign $ring ring_w ring_s ring_e ring_n

# the nmos gates share one line and the pmos gates another 0.85 um above it,
# which lets the n-well clear both the nmos diffusion and the ring's taps by
# 0.67 um (NW.d1 and NW.f1 ask 0.62)
set gate_n 5.72
set gate_p 6.57
set well {3.81 6.17 11.1 9.43}
set tap_x 8.77

set rail(VSS) $ring_s
set rail(VDDIO) 8.1
set rail(VDD) $ring_n
set track(inb) 4.5
set track(OUTB) 4.5
set track(OUT) 5.0
set track(outl) 6.14
set track(IN) 6.14

# devices

foreach {name type w l nf x} {
    xmn1 sg13_hv_nmos 8 0.45 2 4.58
    xmn2 sg13_hv_nmos 6 0.45 2 7.04
    xmn3 sg13_hv_nmos 0.3 0.45 1 9.085
    xmn4 sg13_hv_nmos 1 0.45 1 10.715
} {
    device $name $type $w $l $nf $x [expr {$gate_n - double($w) / $nf / 2.0 - 0.22}] top
}
# each pmos drain lies over its nmos drain, so one Metal2 line joins them
foreach {name w l x} {
    xmp1 0.6 0.6 5.07
    xmp2 0.8 0.6 7.53
    xmp4 2 0.4 9.91
} {
    device $name sg13_hv_pmos $w $l 1 $x [expr {$gate_p + $w / 2.0 + 0.22}] bottom
}
device xmn0 sg13_lv_nmos 0.3 0.13 1 1.25 8.15 top
device xmp0 sg13_lv_pmos 0.3 0.13 1 1.25 9.45 bottom
capacitor xc1 5.6 8.8 3

# input inverter

set vss_lv 7.45
box values 0.5 [- $vss_lv 0.08] 1.7 [+ $vss_lv 0.08]
sg13g2::subconn_draw
wire m1 [list 1.7 $vss_lv] [list $ring_w $vss_lv] 0.26
rail xmn0 0 $vss_lv

rect nsc 0.86 [- $rail(VDD) 0.08] 1.64 [+ $rail(VDD) 0.08]
rect nsd 0.79 [- $rail(VDD) 0.15] 1.71 [+ $rail(VDD) 0.15]
rect m1 0.86 [- $rail(VDD) 0.13] 1.64 [+ $rail(VDD) 0.13]
rect nwell 0.5 8.95 1.95 10.65
rail xmp0 0 $rail(VDD)
stack [list 1.25 $rail(VDD)] 1 3

wire m1 [gate xmn0] [gate xmp0] 0.16
set in_lv [list 0.65 [lindex [gate xmn0] 1]]
wire m1 $in_lv [gate xmn0] 0.16
link $in_lv $track(IN)

set inb_x [lindex [contact xmn0 1] 0]
via 1 [drain xmn0 1]
via 1 [drain xmp0 1]
wire m2 [contact xmp0 1] [list $inb_x $track(inb)]
via 2 [list $inb_x $track(inb)]

# latch drains, nmos to pmos on straight Metal2

foreach {n p half} {xmn1 xmp1 1.7 xmn2 xmp2 1.2} {
    strip [contact $n 1] $half
    via 1 [contact $p 0]
    wire m2 [contact $n 1] [contact $p 0]
}
via 2 [list [lindex [contact xmn1 1] 0] $track(outl)]
via 2 [list [lindex [contact xmn2 1] 0] $track(OUT)]

# OUTB, the output inverter's drains
strip [contact xmn4 0] 0.25
strip [contact xmp4 1] 0.7
set outb_x [lindex [contact xmn4 0] 0]
wire m2 [list $outb_x $track(OUTB)] [contact xmp4 1]
via 2 [list $outb_x $track(OUTB)]

# gates to their tracks, xmp4 to xmn4 on Metal1

link [gate xmn1 -0.68] $track(IN)
link [gate xmn2 -0.64] $track(inb)
link [gate xmn3 -0.1] $track(outl)
link [gate xmn4 0.2] $track(OUT)
link [gate xmp1 0.18] $track(OUT)
link [gate xmp2 0.22] $track(outl)
lassign [gate xmn4] jog_x
rect m1 [- $jog_x 0.08] $gate_n [+ $jog_x 0.08] [+ $gate_p 0.08]
rect m1 [lindex [gate xmp4] 0] [- $gate_p 0.08] [+ $jog_x 0.08] [+ $gate_p 0.08]

# xmn3's drain and gate pads are too small for Metal1's minimum area alone
link [drain xmn3 1] $track(OUT)
lassign [gate xmn3] x y
rect m1 [- $x 0.245] [- $y 0.08] [+ $x 0.115] [+ $y 0.28]

# sources down to the ring and up to the VDDIO strap

foreach {name i} {xmn1 0 xmn1 2 xmn2 0 xmn2 2 xmn3 0 xmn4 1} {
    rail $name $i $ring_s
}
foreach {name i} {xmp1 1 xmp2 1 xmp4 0} {
    rail $name $i $rail(VDDIO)
}
rect m1 5.43 [- $rail(VDDIO) 0.13] 9.65 [+ $rail(VDDIO) 0.13]
foreach x [list 5.56 $tap_x 9.52] {
    stack [list $x $rail(VDDIO)] 1 3
}

# VDDIO n-well, its tap between xmp2 and xmp4
lassign $well x1 y1 x2 y2
rect nwell $x1 $y1 $x2 $y2
rect hvnsc [- $tap_x 0.08] 6.93 [+ $tap_x 0.08] 8.67
rect hvnsd [- $tap_x 0.15] 6.86 [+ $tap_x 0.15] 8.74
rect m1 [- $tap_x 0.13] 6.93 [+ $tap_x 0.13] 8.67

# guard ring at VSS. the mask hint makes one ThickGateOx region of the ring
# and all it holds, 0.7 um past the ring's centre line, to avoid gaps and
# notches between the regions that Magic grows around each device
box values {*}$ring
sg13g2::hvsubconn_guard_draw
foreach x {3.75 6.21 8.67 11.13} {
    stack [list $x $ring_s] 1 3
}
property MASKHINTS_THKOX "[- $ring_w 0.7] [- $ring_s 0.7] [+ $ring_e 0.7] [+ $ring_n 0.7]"

# capacitor, top plate (outl) by a TopMetal1 strap to its own Metal5 and a
# Metal4 riser onto the outl track, bottom plate onto the VDDIO rail
set island {8.6 8.8}
rect m6 5.6 7.98 [+ [lindex $island 0] 0.82] 9.62
plate $island 6 4
riser {*}$island $track(outl) [list $track(outl)]
foreach x {3.8 7.4} {
    stack [list $x $rail(VDDIO)] 3 5
}

# tracks and rails

track $track(IN) [list 0 [lindex [gate xmn1 -0.68] 0]]
track $track(inb) [list $inb_x [lindex [gate xmn2 -0.64] 0]]
track $track(outl) [list [lindex [contact xmn1 1] 0] [lindex [gate xmn3 -0.1] 0]]
track $track(OUT) [list [lindex [gate xmp1 0.18] 0] $east]
track $track(OUTB) [list $outb_x $east]
foreach net {VSS VDDIO VDD} {
    wire m3 [list 0 $rail($net)] [list $east $rail($net)] 0.8
}

# ports, in the order of the schematic
ports [list \
    IN m3 0.1 $track(IN) \
    OUT m3 [- $east 0.1] $track(OUT) \
    OUTB m3 [- $east 0.1] $track(OUTB) \
    VDD m3 0.1 $rail(VDD) \
    VDDIO m3 0.1 $rail(VDDIO) \
    VSS m3 0.1 $rail(VSS) \
]

catch {cellname delete (UNNAMED)}
writeall force
gds write ../espel_ls.gds

layout_end
