# ==============================================================================
# pga_ota.tcl    Layout of the folded-cascode class-AB Miller OTA
# ==============================================================================

load pga_ota
box 0 0 0 0

# ------------------------------------------------------------------------------
# Drawing helpers (um, centre coordinates)
# ------------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Horizontal and vertical wires run 0.15 um past their end points, so that
# a via drawn at an end point is enclosed
proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

set metals {metal1 metal2 metal3 metal4 metal5 metal6}

# One cut of via N between metal N and metal N+1
proc via {level x y} {
    global metals
    if {$level == 5} {
        rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    if {$level > 1} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.15}] [expr {$y - 0.15}] \
            [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect [lindex $metals $level] [expr {$x - 0.15}] [expr {$y - 0.15}] \
        [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Pads between stacked vias are widened to the minimum metal area
proc stack {x y from to} {
    global metals
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from && $level < 5} {
            rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] \
                [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc label_port {name layer x y} {
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Every transistor gets its own guard ring. Source and drain columns stay on
# Metal1 and are strapped on Metal2 here, because the generator's Metal2 on
# the columns sits too close to its gate bars (M2.b). The finger pitch is
# l + 0.38 um, and the ring's outer Metal1 edge is w/2 + 0.67 um from the
# centre, for both kinds.
proc mos {name kind w l nf x y args} {
    global dev
    set gen [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set gates [expr {$nf > 1 ? 1 : 0}]
    set cell [magic::gencell_makecell sg13g2::$gen w $w l $l nf $nf guard 1 \
                  conn_gates $gates viasrc 0 viadrn 0 viagate 100 topc 1 botc 1 {*}$args]
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    set pitch [expr {$l + 0.38}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x - $nf * $pitch / 2.0 + $k * $pitch}]
    }
    set dev($name,columns) $columns
    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,w) $w
    set dev($name,top) [expr {$y + $w / 2.0 + 0.22}]
    set dev($name,bottom) [expr {$y - $w / 2.0 - 0.22}]
    set dev($name,ring) [expr {$w / 2.0 + 0.67}]
}

# Placement by the top edge (PMOS rows) or the bottom edge (NMOS rows)
proc pmos_top {name w l nf x top args} {
    mos $name p $w $l $nf $x [expr {$top - $w / 2.0 - 1.36}] {*}$args
}

proc nmos_bottom {name w l nf x bottom args} {
    mos $name n $w $l $nf $x [expr {$bottom + $w / 2.0 + 1.01}] {*}$args
}

# Metal2 strap across a device at offset dy from its centre, with via1 on
# the listed columns (D: even, S: odd, or a list of indices), reaching x
# positions in reach as well
proc strap {name which dy {reach {}}} {
    global dev
    set columns $dev($name,columns)
    set y [expr {$dev($name,y) + $dy}]
    set width [expr {$dev($name,w) >= 2.4 ? 0.4 : 0.3}]
    if {$which eq "D"} {
        set picks {}
        for {set k 0} {$k < [llength $columns]} {incr k 2} {lappend picks $k}
    } elseif {$which eq "S"} {
        set picks {}
        for {set k 1} {$k < [llength $columns]} {incr k 2} {lappend picks $k}
    } else {
        set picks $which
    }
    set xs {}
    foreach k $picks {lappend xs [lindex $columns $k]}
    set span [expr {$which eq "D" || $which eq "S" ? $columns : $xs}]
    set low [expr {[tcl::mathfunc::min {*}$span] - 0.05}]
    set high [expr {[tcl::mathfunc::max {*}$span] + 0.05}]
    foreach x $reach {
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
    }
    hwire metal2 $y $low $high $width
    foreach x $xs {
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    return $y
}

# Gate bar at the top or bottom edge, extended to reach x positions
proc gate {name side {reach {}}} {
    global dev
    set y $dev($name,$side)
    set columns $dev($name,columns)
    set low [lindex $columns 0]
    set high [lindex $columns end]
    foreach x $reach {
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
    }
    hwire metal2 $y $low $high 0.29
    return $y
}

# Diode: the drain strap tied to the top gate bar at column k
proc diode {name strap_y {k 0}} {
    global dev
    set x [lindex $dev($name,columns) $k]
    vwire metal2 $x $strap_y [expr {$dev($name,top) - 0.15}] 0.3
    gate $name top
}

# Guard ring to a Metal1 rail at rail_y, above or below the device
proc tie {name rail_y} {
    global dev
    set x $dev($name,x)
    set ring $dev($name,ring)
    if {$rail_y > $dev($name,y)} {
        rect metal1 [expr {$x - 0.15}] [expr {$dev($name,y) + $ring - 0.1}] \
            [expr {$x + 0.15}] $rail_y
    } else {
        rect metal1 [expr {$x - 0.15}] $rail_y \
            [expr {$x + 0.15}] [expr {$dev($name,y) - $ring + 0.1}]
    }
}

# rppd drawn horizontally, centred at (x, y), with its end pads at
# x -/+ (l/2 + 0.28)
set extblock {}
proc resistor {name l x y} {
    global extblock
    set cell [magic::gencell_makecell sg13g2::rppd w 2.0 l $l bar 0]
    box 0 0 0 0
    getcell $cell 90 child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    set half [expr {$l / 2.0}]
    lappend extblock [snap [expr {$x - $half - 0.18}]] [snap [expr {$y - 1.18}]] \
        [snap [expr {$x + $half + 0.18}]] [snap [expr {$y + 1.18}]]
}

proc capacitor {name x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 25.0 l 25.0]
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rows: PMOS under the vdd rail, NMOS over the vss rail, the input quad in
# the middle. The bias buses run on Metal4 between each row and its rail.
set top_row     41.5
set bottom_row -34.0
set row_a2      31.5
set vdd_rail    {45.5 47.0}
set vdd_rail2   {32.2 33.2}
set vss_rail    {-39.5 -38.0}
set bus(ibias)  42.5
set bus(vcp)    43.3
set bus(vabp)   44.1
set bus(cmc)   -35.5
set bus(vcn)   -36.3
set bus(vabn)  -37.1
set edge        84.0

# ------------------------------------------------------------------------------
# Rails and buses
# ------------------------------------------------------------------------------

foreach {rail} [list $vdd_rail $vss_rail] {
    lassign $rail low high
    rect metal1 -$edge $low $edge $high
    rect metal2 -$edge $low $edge $high
    for {set x [expr {-$edge + 1.0}]} {$x < $edge} {set x [expr {$x + 8.0}]} {
        rect via1 [expr {$x - 0.1}] [expr {($low + $high) / 2.0 - 0.1}] \
            [expr {$x + 0.1}] [expr {($low + $high) / 2.0 + 0.1}]
    }
}

lassign $vdd_rail2 low high
rect metal1 -21.2 $low 21.2 $high
rect metal2 -21.2 $low 21.2 $high
set mid_vdd2 [expr {($low + $high) / 2.0}]
set mid_vdd  [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
set mid_vss  [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
foreach x {-20.8 20.8} {
    via 2 $x $mid_vdd2
    vwire metal3 $x $mid_vdd2 $mid_vdd
    via 2 $x $mid_vdd
}
foreach x {-16 -8 0 8 16} {
    rect via1 [expr {$x - 0.1}] [expr {$mid_vdd2 - 0.1}] [expr {$x + 0.1}] [expr {$mid_vdd2 + 0.1}]
}

foreach net {ibias vcp vabp cmc vcn vabn} {
    hwire metal4 $bus($net) [expr {-$edge + 4.0}] [expr {$edge - 4.0}] 0.4
}

# Source to a rail: a Metal3 drop from a strap
proc to_rail {x strap_y rail_y} {
    via 2 $x $strap_y
    vwire metal3 $x $strap_y $rail_y
    via 2 $x $rail_y
}

# Gate bar to a bus
proc to_bus {x gate_y bus_y} {
    via 2 $x $gate_y
    vwire metal3 $x $gate_y $bus_y
    via 3 $x $bus_y
}

# ------------------------------------------------------------------------------
# Input quad
# ------------------------------------------------------------------------------

# Two rows of ten fingers. Fingers 1 to 4 and 5 to 8 are the pair halves,
# crossed between the rows (M1A M2A over M2B M1B), and the end fingers are
# dummies with every terminal on tail.
set quad_y 7.735
mos QUAD1 p 12.75 1.0 10 0  $quad_y conn_gates 0
mos QUAD2 p 12.75 1.0 10 0 -$quad_y conn_gates 0

set tail_columns {0 1 3 5 7 9 10}
set y_tail1 [strap QUAD1 $tail_columns 3.0 {-9.0 9.0}]
set y_tail2 [strap QUAD2 $tail_columns -4.5 {-9.0 9.0}]
set y_fp1 [strap QUAD1 {2 4} 0.0 {-9.5}]
set y_fn1 [strap QUAD1 {6 8} 0.0 {9.5}]
set y_fn2 [strap QUAD2 {2 4} -1.5 {9.5}]
set y_fp2 [strap QUAD2 {6 8} 1.5 {-9.5}]

# Gate groups on the bars facing the middle channel
proc finger_x {index} {return [expr {-6.21 + 1.38 * $index}]}

set gate1 [expr {$quad_y - 6.595}]
set gate2 [expr {-$quad_y + 6.595}]
hwire metal2 $gate1 [finger_x 1] [finger_x 4] 0.29
hwire metal2 $gate1 [finger_x 5] [finger_x 8] 0.29
hwire metal2 $gate2 [finger_x 1] [finger_x 4] 0.29
hwire metal2 $gate2 [finger_x 5] [finger_x 8] 0.29

# vgp crosses on Metal3, vgn on Metal4
via 2 -1.2 $gate1
vwire metal3 -1.2 $gate1 0
hwire metal3 0 -1.2 1.2
vwire metal3 1.2 0 $gate2
via 2 1.2 $gate2
stack 3.0 $gate1 2 4
vwire metal4 3.0 $gate1 0
hwire metal4 0 3.0 -3.0
vwire metal4 -3.0 0 $gate2
stack -3.0 $gate2 2 4

# Dummy gates to tail through the outer gate pads
foreach index {0 9} {
    set x [finger_x $index]
    via 2 $x [expr {$quad_y + 6.595}]
    vwire metal3 $x [expr {$quad_y + 6.595}] $y_tail1
    via 2 $x $y_tail1
    via 2 $x [expr {-$quad_y - 6.595}]
    vwire metal3 $x [expr {-$quad_y - 6.595}] $y_tail2
    via 2 $x $y_tail2
}

# Wells on tail: ring to the tail straps, which rise to the tail source
foreach sx {-1 1} {
    foreach y [list $y_tail1 $y_tail2] {
        rect metal1 [expr {$sx > 0 ? 7.35 : -9.0}] [expr {$y - 0.15}] \
            [expr {$sx > 0 ? 9.0 : -7.35}] [expr {$y + 0.15}]
        rect via1 [expr {8.8 * $sx - 0.1}] [expr {$y - 0.1}] [expr {8.8 * $sx + 0.1}] [expr {$y + 0.1}]
        via 2 [expr {8.8 * $sx}] $y
    }
}

# fp to the left, fn to the right
foreach {x y1 y2} [list -9.5 $y_fp1 $y_fp2 9.5 $y_fn1 $y_fn2] {
    via 2 $x $y1
    via 2 $x $y2
    vwire metal3 $x $y1 -19.0
    via 3 $x -19.0
}

# ------------------------------------------------------------------------------
# Bias rows
# ------------------------------------------------------------------------------

# Tail and mirror units under the vdd rail
pmos_top MB0 5.0 2.0 2 -16.3 $top_row
pmos_top MT  5.0 2.0 8  0.0  $top_row
pmos_top MB1 5.0 2.0 2  16.3 $top_row

# Second PMOS row, sources to a short vdd rail of its own. MDP2 is drawn
# in two fingers like MABP, and MDN2 below like MABN, so each replica pair
# stays alike. MDP1 and MDN1 copy one output finger.
pmos_top MB2  5.0  2.0 2 -16.3 $row_a2
pmos_top MPC  5.0  1.0 2 -7.4  $row_a2
pmos_top MDP1 5.0  0.5 1 -0.2  $row_a2
pmos_top MDP2 10.0 1.0 2  6.2  $row_a2
pmos_top MB3  5.0  2.0 2  16.3 $row_a2

foreach name {MB0 MT MB1} {tie $name [lindex $vdd_rail 0]}
foreach name {MB2 MPC MDP1 MDP2 MB3} {tie $name [lindex $vdd_rail2 0]}

# One well under the second row, so that no narrow gap is left between wells
rect nwell -19.96 23.78 19.96 $row_a2

# ibias diode and its gate line through both rows
set y [strap MB0 D 1.25]
diode MB0 $y 0
to_rail -17.5 [strap MB0 S -1.25] $mid_vdd
gate MB0 top
gate MB2 top
via 2 -16.3 $dev(MB2,top)
vwire metal3 -16.3 $dev(MB2,top) $bus(ibias)
via 2 -16.3 $dev(MB0,top)
via 3 -16.3 $bus(ibias)
gate MB1 top
gate MB3 top
via 2 16.3 $dev(MB3,top)
vwire metal3 16.3 $dev(MB3,top) $bus(ibias)
via 2 16.3 $dev(MB1,top)
via 3 16.3 $bus(ibias)
gate MT top
to_bus 0 $dev(MT,top) $bus(ibias)

# Tail source
set y_mt [strap MT D 1.25]
set y [strap MT S -1.25]
foreach x {-7.14 7.14} {to_rail $x $y $mid_vdd}
foreach sx {-1 1} {
    set x [expr {8.8 * $sx}]
    via 2 $x $y_mt
    vwire metal3 $x $y_mt $y_tail2
}

# vbn, vcn and vabn leave on Metal3 channels beside the quad
set y [strap MB1 D 1.25 {10.3}]
via 2 10.5 $y
vwire metal3 10.5 $y -33.21
to_rail 17.5 [strap MB1 S -1.25] $mid_vdd

set y [strap MB2 D 1.25 {-12.2}]
via 2 -12.4 $y
vwire metal3 -12.4 $y $bus(vcn)
via 3 -12.4 $bus(vcn)

set y [strap MB3 D 1.25 {11.3}]
via 2 11.5 $y
vwire metal3 11.5 $y $bus(vabn)
via 3 11.5 $bus(vabn)
to_rail 18.0 [strap MB3 S -1.25] $mid_vdd2

# vcp diode on xcp, and the triode device under it beside the quad
set y [strap MPC D 1.25]
diode MPC $y 0
gate MPC top
to_bus -8.0 $dev(MPC,top) $bus(vcp)
set y_xcp [strap MPC S -1.25]

mos MPR p 8.5 4.0 1 -17.2 10.5
set y_vdd [strap MPR S -2.0]
set y [strap MPR D 2.0]
gate MPR top {-13.4}
via 2 -13.4 $dev(MPR,top)
foreach y_via [list $y_vdd [strap MB2 S -1.25] $mid_vdd2] {via 2 -18.0 $y_via}
vwire metal3 -18.0 $y_vdd $mid_vdd2

# MPR ring to the vdd drop
rect metal1 -18.15 [expr {$dev(MPR,y) + $dev(MPR,ring) - 0.1}] -17.85 16.3
stack -18.0 16.1 1 3

# xcp over the quad's corner on Metal4
set x [lindex $dev(MPR,columns) 0]
via 2 $x $y
vwire metal3 $x $y 17.2
via 3 $x 17.2
hwire metal4 17.2 $x -7.4
via 3 -7.4 17.2
vwire metal3 -7.4 17.2 $y_xcp
via 2 -7.4 $y_xcp

# Replicas of one MOP finger (xp) and of MABP (vabp)
set y [strap MDP1 D 1.25]
diode MDP1 $y 0
to_rail 0.24 [strap MDP1 S -1.25] $mid_vdd2
set y [strap MDP2 S -2.5 {-0.64}]
vwire metal2 -0.64 $y [expr {$dev(MDP1,bottom) - 0.15}]
gate MDP1 bottom
set y [strap MDP2 D 2.5]
diode MDP2 $y 2
gate MDP2 top
to_bus 6.2 $dev(MDP2,top) $bus(vabp)

# NMOS bias row over the vss rail
nmos_bottom MNR  4.0 2.8 1 -22.5 $bottom_row
nmos_bottom MNC  10.0 1.0 2 -16.8 $bottom_row
nmos_bottom MDN2 5.0 1.0 2 -9.6  $bottom_row
nmos_bottom MDN1 1.2 0.8 1 -4.6  $bottom_row
nmos_bottom MN2  4.0 2.0 1  1.2  $bottom_row
nmos_bottom MN1  4.0 2.0 1  8.4  $bottom_row
nmos_bottom MN0  4.0 2.0 1  15.6 $bottom_row

foreach name {MNR MNC MDN2 MDN1 MN2 MN1 MN0} {tie $name [lindex $vss_rail 1]}

# vcn diode on xcn, the triode device under it, and its degeneration
set y [strap MNC D 2.5]
diode MNC $y 0
gate MNR bottom {-15.42}
to_bus -16.8 $dev(MNC,bottom) $bus(vcn)
strap MNC S -2.5 {-24.09}
strap MNR D 0.5
set y [strap MNR S -1.0]
via 2 -21.5 $y
vwire metal3 -21.5 $y -49.2
via 3 -21.5 -49.2
hwire metal4 -49.2 -21.5 -4.32
via 3 -4.32 -49.2
vwire metal3 -4.32 -49.2 -51.0
foreach {name x y} {RCNA -43.0 -51.0 RCNB -43.0 -55.0 RCNC 43.0 -51.0} {
    resistor $name 76.8 $x $y
    via 2 [expr {$x > 0 ? 4.32 : -4.32}] $y
    via 2 [expr {$x > 0 ? 81.68 : -81.68}] $y
}
vwire metal3 -81.68 -51.0 -55.0
vwire metal3 -4.32 -55.0 -53.0
via 3 -4.32 -53.0
hwire metal4 -53.0 -4.32 4.32
via 3 4.32 -53.0
vwire metal3 4.32 -53.0 -51.0
vwire metal3 81.68 -51.0 $mid_vss
via 2 81.68 $mid_vss

# vabn diode on xn, xn diode
set y [strap MDN2 D 1.25]
diode MDN2 $y 0
gate MDN2 bottom
to_bus -10.3 $dev(MDN2,bottom) $bus(vabn)
set y_xn [strap MDN2 S -1.25 {-8.4}]
set y [strap MDN1 D 0.3]
diode MDN1 $y 0
gate MDN1 bottom
to_rail -4.01 [strap MDN1 S -0.3] $mid_vss
via 2 -8.4 $y_xn
hwire metal3 $y_xn -8.4 -5.0
vwire metal3 -5.0 $y_xn $y
via 2 -5.0 $y

# vbn gate line of MN2, MN1 and MN0, MN0 diode
gate MN2 bottom {16.79}
set y [strap MN0 D 1.0]
diode MN0 $y 0
via 2 10.5 -33.21
foreach name {MN2 MN1 MN0} {
    to_rail $dev($name,x) [strap $name S -1.0] $mid_vss
}

# vcp and vabp outputs
set y [strap MN2 D 1.0]
stack 2.4 $y 2 4
hwire metal4 $y 2.4 -13.4
via 3 -13.4 $y
vwire metal3 -13.4 $y $bus(vcp)
via 3 -13.4 $bus(vcp)
set y [strap MN1 D 1.0 {12.6}]
via 2 12.5 $y
vwire metal3 12.5 $y $bus(vabp)
via 3 12.5 $bus(vabp)

# ------------------------------------------------------------------------------
# Folded cascode, class-AB stage and compensation, mirrored about x = 0
# ------------------------------------------------------------------------------

# sx is +1 for the N half (vgn, fn, outn) and -1 for the P half
foreach {side sx} {N 1 P -1} {
    set lower [string tolower $side]
    set out out$lower

    # PMOS: folding source, cascode, class-AB control, output device
    pmos_top M5$side  10.75 4.0 4 [expr {34.0 * $sx}] $top_row
    pmos_top M7$side  10.0  1.0 4 [expr {49.0 * $sx}] $top_row
    pmos_top MABP$side 10.0 1.0 2 [expr {56.5 * $sx}] $top_row
    pmos_top MOP$side  5.0  0.5 12 [expr {67.0 * $sx}] $top_row
    foreach name [list M5$side M7$side MABP$side MOP$side] {
        tie $name [lindex $vdd_rail 0]
    }

    # NMOS: sink, cascode, class-AB control, output device
    nmos_bottom M11$side 14.0 2.8 2 [expr {30.0 * $sx}] $bottom_row
    nmos_bottom M9$side  10.0 1.0 4 [expr {49.0 * $sx}] $bottom_row
    nmos_bottom MABN$side 5.0 1.0 2 [expr {56.5 * $sx}] $bottom_row
    nmos_bottom MON$side  1.2 0.8 12 [expr {68.0 * $sx}] $bottom_row
    foreach name [list M11$side M9$side MABN$side MON$side] {
        tie $name [lindex $vss_rail 1]
    }

    # Gates on the buses
    gate M5$side top
    to_bus [expr {34.0 * $sx}] $dev(M5$side,top) $bus(ibias)
    gate M7$side top
    to_bus [expr {49.0 * $sx}] $dev(M7$side,top) $bus(vcp)
    gate MABP$side top
    to_bus [expr {56.5 * $sx}] $dev(MABP$side,top) $bus(vabp)
    gate M11$side bottom
    to_bus [expr {28.4 * $sx}] $dev(M11$side,bottom) $bus(cmc)
    gate M9$side bottom
    to_bus [expr {48.2 * $sx}] $dev(M9$side,bottom) $bus(vcn)
    gate MABN$side bottom
    to_bus [expr {56.5 * $sx}] $dev(MABN$side,bottom) $bus(vabn)

    # Supplies
    set y [strap M5$side S -2.7]
    foreach x {29.62 38.38} {to_rail [expr {$x * $sx}] $y $mid_vdd}
    set y [strap MOP$side S -1.25]
    foreach x {64.36 69.64} {to_rail [expr {$x * $sx}] $y $mid_vdd}
    set y [strap MON$side S -0.3]
    foreach x {62.1 73.9} {to_rail [expr {$x * $sx}] $y $mid_vss}

    # Fold node s: folding source drain to cascode source
    set y1 [strap M5$side D 2.7 [list [expr {44.7 * $sx}]]]
    set y2 [strap M7$side S -2.5 [list [expr {44.3 * $sx}]]]
    via 2 [expr {44.5 * $sx}] $y1
    vwire metal3 [expr {44.5 * $sx}] $y1 $y2
    via 2 [expr {44.5 * $sx}] $y2

    # Fold node f: quad drain, sink drain, cascode source
    hwire metal4 -19.0 [expr {9.5 * $sx}] [expr {49.0 * $sx}]
    set y [strap M11$side D 3.5]
    via 2 [expr {33.0 * $sx}] $y
    vwire metal3 [expr {33.0 * $sx}] $y -19.0
    via 3 [expr {33.0 * $sx}] -19.0
    set y [strap M9$side S -2.5]
    via 2 [expr {49.0 * $sx}] $y
    vwire metal3 [expr {49.0 * $sx}] $y -19.0
    via 3 [expr {49.0 * $sx}] -19.0

    # Output PMOS gate gp: cascode drain, AB sources, output gate, RZP
    set x_gp [expr {52.4 * $sx}]
    set y_top [strap M7$side D 2.5 [list [expr {52.6 * $sx}]]]
    set y_ab [strap MABP$side S -1.0 [list [expr {52.2 * $sx}] [expr {62.7 * $sx}]]]
    set y_abn [strap MABN$side D 1.25 [list [expr {52.2 * $sx}]]]
    via 2 $x_gp $y_top
    via 2 $x_gp $y_ab
    via 2 $x_gp $y_abn
    vwire metal3 $x_gp $y_top $y_abn
    gate MOP$side bottom
    set x [expr {62.5 * $sx}]
    via 2 $x $y_ab
    via 2 $x $dev(MOP$side,bottom)
    vwire metal3 $x $dev(MOP$side,bottom) 24.5

    # Output NMOS gate gn: cascode drain, AB drains, output gate, RZN
    set x_gn [expr {53.4 * $sx}]
    set y_top [strap MABP$side D 3.0 [list [expr {53.2 * $sx}]]]
    set y_m9 [strap M9$side D 2.5 [list [expr {53.6 * $sx}]]]
    set y_abs [strap MABN$side S -1.25 [list [expr {53.2 * $sx}] [expr {60.25 * $sx}]]]
    gate MON$side top [list [expr {60.25 * $sx}]]
    foreach y [list $y_top $y_m9 $y_abs] {via 2 $x_gn $y}
    vwire metal3 $x_gn $y_top $y_abs
    via 3 $x_gn -15.5
    hwire metal4 -15.5 $x_gn [expr {21.89 * $sx}]

    # Outputs on Metal5 into the bottom plates
    set x [expr {67.0 * $sx}]
    set y [strap MOP$side D 1.25]
    stack $x $y 2 5
    vwire metal5 $x $y 17.0 2.0
    set x [expr {68.0 * $sx}]
    set y [strap MON$side D 0.3]
    stack $x $y 2 5
    vwire metal5 $x $y -7.0 2.0

    # Sink degeneration, two units below the vss rail
    set y [strap M11$side S -3.5]
    via 2 [expr {31.6 * $sx}] $y
    vwire metal3 [expr {31.6 * $sx}] $y -40.4
    via 3 [expr {31.6 * $sx}] -40.4
    hwire metal4 -40.4 [expr {31.6 * $sx}] [expr {2.89 * $sx}]
    via 3 [expr {2.89 * $sx}] -40.4
    vwire metal3 [expr {2.89 * $sx}] -40.4 -47.0
    foreach {name y} [list RS11${side}A -43.0 RS11${side}B -47.0] {
        resistor $name 76.8 [expr {41.57 * $sx}] $y
        via 2 [expr {2.89 * $sx}] $y
        via 2 [expr {80.25 * $sx}] $y
    }
    vwire metal3 [expr {80.25 * $sx}] -47.0 $mid_vss
    via 2 [expr {80.25 * $sx}] $mid_vss

    # Miller capacitors and nulling resistors
    capacitor CCP$side [expr {34.0 * $sx}] 5.0
    capacitor CCN$side [expr {68.0 * $sx}] 5.0
    rect metal5 [expr {47.0 * $sx}] 0.0 [expr {55.0 * $sx}] 10.0
    resistor RZP$side 55.0 [expr {49.67 * $sx}] 22.0
    resistor RZN$side 55.0 [expr {49.67 * $sx}] -13.0

    # gp end of RZP, the other end to the top plate of CCP
    hwire metal3 24.5 [expr {62.5 * $sx}] [expr {77.45 * $sx}]
    vwire metal3 [expr {77.45 * $sx}] 24.5 22.0
    via 2 [expr {77.45 * $sx}] 22.0
    stack [expr {21.89 * $sx}] 22.0 2 6
    rect metal6 [expr {21.07 * $sx}] 21.18 [expr {23.5 * $sx}] 22.82
    rect metal6 [expr {21.86 * $sx}] 16.5 [expr {23.5 * $sx}] 22.82

    # gn end of RZN, the other end to the top plate of CCN
    vwire metal3 [expr {21.89 * $sx}] -15.5 -13.0
    via 3 [expr {21.89 * $sx}] -15.5
    via 2 [expr {21.89 * $sx}] -13.0
    stack [expr {77.45 * $sx}] -13.0 2 6
    rect metal6 [expr {76.63 * $sx}] -13.82 [expr {78.27 * $sx}] -6.8

    label_port $out metal5 [expr {51.0 * $sx}] 5.0
}

# ------------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------------

label_port vgp   metal3 0.0 0.0
label_port vgn   metal4 -1.8 0.0
label_port ibias metal4 -60.0 $bus(ibias)
label_port cmc   metal4 -60.0 $bus(cmc)
label_port vdd   metal2 0.0 $mid_vdd
label_port vss   metal2 0.0 $mid_vss

# Magic writes no EXTBlock over rppd, so it comes from this property
property MASKHINTS_EXTBLOCK [join $extblock " "]

select top cell
writeall force
gds write $::env(LAYOUT_GDS)
quit -noprompt
