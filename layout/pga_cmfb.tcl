# ==============================================================================
# pga_cmfb.tcl    Layout of the output common-mode feedback
# ==============================================================================

# Coordinates are in um. Wiring keeps Metal2 vertical and Metal3 horizontal,
# so a wire only joins another where a via is drawn.

load pga_cmfb
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {name device params x y} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$params]
    load pga_cmfb
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# Via with its landing pads, from layer number low to high (1 is Metal1)
proc via {x y low high} {
    set pads {0 metal1 metal2 metal3 metal4 metal5 metal6}
    for {set level $low} {$level <= $high} {incr level} {
        set half [expr {$level == 6 ? 1.0 : ($level == 5 && $high == 6 ? 0.7 : 0.3)}]
        rect [lindex $pads $level] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set half [expr {$level == 5 ? 0.5 : 0.15}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc vwire {x y1 y2 {layer metal2} {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] \
        [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {y x1 x2 {layer metal3} {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] \
        [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Vertical Metal2 from a device pad at y1 to a Metal3 track at y2
proc drop {x y1 y2} {
    vwire $x $y1 $y2
    via $x $y2 2 3
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Magic draws rppd without EXTBlock, so each resistor cell gets its poly box
# (body and 0.43 um heads) grown by 0.18 um as a mask hint. Hints on the top cell are lost in part
# when Magic writes a large cell, hints on the device cell are not.
proc resistor {name params x y length} {
    set cell [magic::gencell_makecell sg13g2::rppd {*}$params]
    set half [expr {$length / 2.0 + 0.43 + 0.18}]
    set side [expr {[dict get $params w] / 2.0 + 0.18}]
    load $cell
    units microns
    property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" -$side -$half $side $half]
    units lambda
    load pga_cmfb
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# ------------------------------------------------------------------------------
# Bottom channel, one Metal3 track a net
# ------------------------------------------------------------------------------

array set track {vss 2.0 vdd 3.2 outp 4.4 vs 5.6 outn 6.8 vr 8.0}
hwire $track(vss)  2.0 55.0
hwire $track(vdd)  4.0 47.0
hwire $track(outp) 6.0 93.5
hwire $track(outn) 8.0 95.5
hwire $track(vs)   15.0 74.0
hwire $track(vr)   17.0 84.9

# ------------------------------------------------------------------------------
# Sense resistors and reference divider
# ------------------------------------------------------------------------------

# Each 100 kOhm resistor is two 95 um units in series, placed about the centre
# of a row of eight with a dummy at each end: c a b d d b a c, where a is RSP,
# b RSN, c RRT and d RRB.
set sense_y   62.0
set sense_pad 47.75
for {set index 0} {$index < 10} {incr index} {
    set x [expr {2.0 + 2.0 * $index}]
    resistor RS$index {w 0.5 l 95 bar 0 guard 0} $x $sense_y 95
    set sense_x($index) $x
}
set top    [expr {$sense_y + $sense_pad}]
set bottom [expr {$sense_y - $sense_pad}]

# series links at the top, nested so that no two cross
foreach {left right y} {4 5 111.0  3 6 112.0  2 7 113.0  1 8 114.0} {
    drop $sense_x($left) $top $y
    drop $sense_x($right) $top $y
    hwire $y $sense_x($left) $sense_x($right)
}

# outer ends at the bottom
drop $sense_x(6) $bottom 13.0
drop $sense_x(7) $bottom 13.0
hwire 13.0 $sense_x(6) $sense_x(7)
drop 15.0 13.0 $track(vs)
via 15.0 13.0 2 3
drop $sense_x(4) $bottom 12.0
drop $sense_x(8) $bottom 12.0
hwire 12.0 $sense_x(4) $sense_x(8)
drop 17.0 12.0 $track(vr)
via 17.0 12.0 2 3
drop $sense_x(1) $bottom $track(vdd)
drop $sense_x(2) $bottom $track(outp)
drop $sense_x(3) $bottom $track(outn)
drop $sense_x(5) $bottom $track(vss)
foreach index {0 9} {
    drop $sense_x($index) $top $track(vss)
}

# ------------------------------------------------------------------------------
# Diode-load degeneration RDC1 and RDC2
# ------------------------------------------------------------------------------

# RDC1 and RDC2 side by side between two dummies, vss at the top
set load_y   53.0
set load_pad 38.68
foreach name {RDD0 RDC1 RDC2 RDD1} x {25.0 29.0 33.0 37.0} {
    resistor $name {w 2 l 76.8 bar 0 guard 0} $x $load_y 76.8
    drop $x [expr {$load_y + $load_pad}] 92.6
}
hwire 92.6 25.0 37.0
foreach x {25.0 37.0} {
    drop $x [expr {$load_y + $load_pad}] $track(vss)
}
set load_bottom [expr {$load_y - $load_pad}]

# ------------------------------------------------------------------------------
# Tail mirror, common centroid in the vdd well
# ------------------------------------------------------------------------------

# D MTA MTB MB0 MTB MTA D, each unit 2 fingers of 5 um
set mirror_y 58.0
set mirror_roles {dummy ta tb ibias tb ta dummy}
set pmos_unit {w 5.0 l 2.0 nf 2 guard 0 viagate 0 botc 1}
for {set index 0} {$index < 7} {incr index} {
    set x [expr {52.0 + 6.2 * $index}]
    place MP$index sg13_hv_pmos $pmos_unit $x $mirror_y
    set mirror_x($index) $x
}
set ta_bus [expr {$mirror_y - 4.5}]
set tb_bus [expr {$mirror_y - 5.5}]
set vdd_tap [expr {$mirror_y + 4.2}]
set gate_y [expr {$mirror_y + 2.72}]

rect nwell 48.8 [expr {$mirror_y - 3.2}] 92.4 [expr {$mirror_y + 5.2}]
rect hvnsd 49.5 [expr {$vdd_tap - 0.3}] 91.7 [expr {$vdd_tap + 0.3}]
rect hvnsc 49.7 [expr {$vdd_tap - 0.15}] 91.5 [expr {$vdd_tap + 0.15}]
hwire $vdd_tap 46.7 91.7 metal1 0.5
via 47.0 $vdd_tap 1 2
drop 47.0 $vdd_tap $track(vdd)

# common gate ibias along the top contacts
rect metal1 [expr {$mirror_x(1) - 2.2}] [expr {$gate_y - 0.1}] [expr {$mirror_x(5) + 2.2}] [expr {$gate_y + 0.2}]

foreach role $mirror_roles index {0 1 2 3 4 5 6} {
    set x $mirror_x($index)
    set left [expr {$x - 2.38}]
    set right [expr {$x + 2.38}]

    # source up to the well tap
    vwire $x [expr {$mirror_y + 2.4}] $vdd_tap
    via $x $vdd_tap 1 2

    switch $role {
        dummy {
            rect metal1 [expr {$x - 2.53}] [expr {$mirror_y + 2.35}] \
                [expr {$x + 2.53}] [expr {$mirror_y + 2.84}]
        }
        ibias {
            foreach drain [list $left $right] {
                vwire $drain [expr {$mirror_y + 2.4}] [expr {$gate_y + 0.3}]
                rect via1 [expr {$drain - 0.1}] [expr {$gate_y - 0.05}] \
                    [expr {$drain + 0.1}] [expr {$gate_y + 0.15}]
            }
        }
        default {
            set bus [expr {$role eq "ta" ? $ta_bus : $tb_bus}]
            foreach drain [list $left $right] {
                drop $drain [expr {$mirror_y - 2.4}] $bus
            }
        }
    }
}
hwire $ta_bus 42.8 [expr {$mirror_x(5) + 2.38}]
hwire $tb_bus 40.6 83.0

# RDEG with its lower end on the tb bus, its upper end brought down to ta
set deg_y [expr {$tb_bus + 28.78}]
set deg_top [expr {$deg_y + 28.78}]
resistor RDEG {w 1 l 57 bar 0 guard 0} 41.0 $deg_y 57
via 41.0 $tb_bus 2 3
rect metal2 40.6 [expr {$deg_top - 0.2}] 43.15 [expr {$deg_top + 0.2}]
drop 43.0 $deg_top $ta_bus

# ------------------------------------------------------------------------------
# Error pair, mirrored about the centre line, each in its own well
# ------------------------------------------------------------------------------

set pair_y 40.0
set pmos_pair {w 10.0 l 1.0 nf 4 guard 0 viagate 0 botc 1}
set pair_tap [expr {$pair_y + 6.4}]
set pair_gate [expr {$pair_y + 5.22}]
set cmc_bus 28.0
set dm_bus 29.0
foreach name {ME1 ME2} x {60.1 81.1} gate_x {56.3 84.9} tail_x {58.2 83.0} \
        tail {ta tb} drain_bus [list $cmc_bus $dm_bus] gate_net {vs vr} {
    place $name sg13_hv_pmos $pmos_pair $x $pair_y
    rect nwell [expr {$x - 3.7}] [expr {$pair_y - 5.62}] [expr {$x + 3.7}] [expr {$pair_y + 7.4}]
    rect hvnsd [expr {$x - 2.9}] [expr {$pair_tap - 0.3}] [expr {$x + 2.9}] [expr {$pair_tap + 0.3}]
    rect hvnsc [expr {$x - 2.7}] [expr {$pair_tap - 0.15}] [expr {$x + 2.7}] [expr {$pair_tap + 0.15}]
    hwire $pair_tap [expr {$x - 2.9}] [expr {$x + 2.9}] metal1 0.5

    # sources and well to the tail
    foreach source [list [expr {$x - 1.38}] [expr {$x + 1.38}]] {
        vwire $source [expr {$pair_y + 4.9}] $pair_tap
        via $source $pair_tap 1 2
    }
    via $tail_x $pair_tap 1 2
    drop $tail_x $pair_tap [expr {$tail eq "ta" ? $ta_bus : $tb_bus}]

    # drains down to the loads
    foreach offset {-2.76 0 2.76} {
        drop [expr {$x + $offset}] [expr {$pair_y - 4.9}] $drain_bus
    }

    # gate from the bottom channel
    hwire $pair_gate [expr {min($gate_x, $x - 2.5) - 0.2}] [expr {max($gate_x, $x + 2.5) + 0.2}] metal1 0.2
    via $gate_x $pair_gate 1 2
    drop $gate_x $pair_gate $track($gate_net)
}

# ------------------------------------------------------------------------------
# Diode loads MDC1 and MDC2, common centroid with dummies
# ------------------------------------------------------------------------------

# D A B B A D, where A is half of MDC1 and B half of MDC2
set load_row 22.0
set sub_tap [expr {$load_row - 4.5}]
set sc1_bus 16.5
set sc2_bus 15.5
set nmos_unit {w 7.0 l 2.8 nf 1 guard 0 viagate 0}
set gate_y [expr {$load_row + 3.72}]
foreach role {dummy a b b a dummy} index {0 1 2 3 4 5} {
    set x [expr {59.1 + 4.6 * $index}]
    place MN$index sg13_hv_nmos $nmos_unit $x $load_row
    set drain [expr {$x - 1.59}]
    set source [expr {$x + 1.59}]
    if {$role eq "dummy"} {
        rect metal1 [expr {$x - 1.74}] [expr {$load_row + 3.35}] \
            [expr {$x + 1.74}] [expr {$load_row + 3.84}]
        vwire $source [expr {$load_row - 3.4}] $sub_tap
        via $source $sub_tap 1 2
        continue
    }

    # diode: gate contact widened over the drain
    rect metal1 [expr {$drain - 0.2}] [expr {$gate_y - 0.1}] [expr {$x + 1.33}] [expr {$gate_y + 0.2}]
    vwire $drain [expr {$load_row + 3.4}] [expr {$gate_y + 0.3}]
    rect via1 [expr {$drain - 0.1}] [expr {$gate_y - 0.05}] [expr {$drain + 0.1}] [expr {$gate_y + 0.15}]
    drop $drain [expr {$load_row + 3.4}] [expr {$role eq "a" ? $cmc_bus : $dm_bus}]
    drop $source [expr {$load_row - 3.4}] [expr {$role eq "a" ? $sc1_bus : $sc2_bus}]
}
hwire $cmc_bus 57.34 75.91
hwire $dm_bus 66.71 83.86
hwire $sc1_bus 29.0 79.09
hwire $sc2_bus 33.0 74.49
drop 29.0 $load_bottom $sc1_bus
drop 33.0 $load_bottom $sc2_bus

# one landing for the close MDC1 and ME1 drains, to avoid a notch
rect metal2 62.1 27.7 62.9 28.3
rect metal3 62.1 27.7 62.9 28.3

# substrate ties under the row
rect hvpsd 55.6 [expr {$sub_tap - 0.3}] 85.6 [expr {$sub_tap + 0.3}]
rect hvpsc 55.8 [expr {$sub_tap - 0.15}] 85.4 [expr {$sub_tap + 0.15}]
hwire $sub_tap 54.7 85.6 metal1 0.5
via 55.0 $sub_tap 1 2
drop 55.0 $sub_tap $track(vss)

# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------

# The capacitors sit above the mirror. Their feeds rise from the channel on
# Metal4, which nothing else in the cell uses, so they cross the rows freely.
proc rise {x net y high} {
    global track
    via $x $track($net) 3 4
    vwire $x $track($net) $y metal4
    via $x $y 4 $high
}

# CR, vr on the top plate and vss on the bottom
place CR cap_cmim {w 26 l 26} 59.0 99.0
rise 46.0 vss 86.5 5
rise 60.0 vr 80.0 6
rect metal6 59.0 80.0 61.0 90.0

# CSP and CSN, outputs on the top plates and vs on the joined bottom plates
place CSP cap_cmim {w 11.5 l 11.5} 81.0 105.5
place CSN cap_cmim {w 11.5 l 11.5} 81.0 90.0
rect metal5 79.0 96.0 83.0 99.5
rise 74.0 vs 97.75 5
rect metal5 73.7 97.2 81.0 98.3
rise 93.5 outp 105.5 6
rect metal6 84.0 104.5 93.5 106.5
rise 95.5 outn 90.0 6
rect metal6 84.0 89.0 95.5 91.0

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach {net x} {vss 2.0 vdd 4.0 outp 6.0 outn 8.0} {
    pin $net metal3 $x [expr {$track($net) - 0.2}] [expr {$x + 1.0}] [expr {$track($net) + 0.2}]
}
pin cmc   metal3 66.0 [expr {$cmc_bus - 0.2}] 67.0 [expr {$cmc_bus + 0.2}]
pin ibias metal1 66.0 [expr {$mirror_y + 2.62}] 67.0 [expr {$mirror_y + 2.82}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write $::env(LAYOUT_GDS)
quit -noprompt
