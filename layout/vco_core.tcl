# ----------------------------------------------------------------------------
# vco_core.tcl  --  Magic drawing of the LC VCO core
# ----------------------------------------------------------------------------
# Units are microns.  The cell is mirrored about x = 0, with the outp side on
# the left and the outn side on the right.

drc off
units microns
cellname rename (UNNAMED) vco_core
load vco_core

set out_dir [lindex $argv end]

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Kit generator cell with its origin at (x, y).  MOS guard rings are moved
# 0.13 um further out than the generator's default, which leaves pSD within
# 0.3 um of the gates on the side without gate contacts (pSD.i, pSD.j).
proc device {name type x y args} {
    if {[string match *mos $type]} { lappend args set_y_to_guard 0.35 }
    set cell [magic::gencell_makecell sg13g2::$type {*}$args]
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

# Device with a rotation, centred on (x, y)
proc device_turned {name type x y orient args} {
    if {[string match *mos $type]} { lappend args set_y_to_guard 0.35 }
    set cell [magic::gencell_makecell sg13g2::$type {*}$args]
    box values $x $y $x $y
    getcell $cell $orient child 0 0
    identify $name
}

# Via stack between two metal levels, centred on (x, y)
proc stack {x y from to {half 0.4}} {
    for {set level $from} {$level < $to} {incr level} {
        set pad [expr {$level >= 4 ? max($half, 0.72) : $half}]
        foreach metal [list $level [expr {$level + 1}]] {
            rect metal$metal [expr {$x - $pad - 0.1}] [expr {$y - $pad - 0.1}] \
                [expr {$x + $pad + 0.1}] [expr {$y + $pad + 0.1}]
        }
        rect via$level [expr {$x - $pad + 0.1}] [expr {$y - $pad + 0.1}] \
            [expr {$x + $pad - 0.1}] [expr {$y + $pad - 0.1}]
    }
}

# Poly resistor centred on (x, y), standing or lying, with wide Metal2 on
# both terminals.  Returns the centres of its two terminal pads (top and
# bottom, or right and left).
proc resistor {name x y w l {lying 0}} {
    if {$lying} {
        device_turned $name rppd $x $y 90 w $w l $l bar 0 guard 0
    } else {
        device $name rppd $x $y w $w l $l bar 0 guard 0
    }
    set pins {}
    foreach side {1 -1} {
        set near [expr {$side * ($l / 2.0 + 0.06)}]
        set far  [expr {$side * ($l / 2.0 + 0.76)}]
        if {$lying} {
            rect metal2 [expr {$x + $near}] [expr {$y - 0.5}] [expr {$x + $far}] [expr {$y + 0.5}]
            lappend pins [expr {$x + ($near + $far) / 2.0}]
        } else {
            rect metal2 [expr {$x - 0.5}] [expr {$y + $near}] [expr {$x + 0.5}] [expr {$y + $far}]
            lappend pins [expr {$y + ($near + $far) / 2.0}]
        }
    }
    return $pins
}

# MIM capacitor of side a on (x, y), top plate on TopMetal1
proc mim {name x y a} { device $name cap_cmim $x $y w $a l $a }

proc port_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Finger pitch of the kit's MOS generator, and diffusion and gate centres
proc pitch {l} { expr {$l + 0.38} }
proc diff_x {xc l nf j} { expr {$xc + ($j - $nf / 2.0) * [pitch $l]} }
proc gate_x {xc l nf i} { expr {$xc + ($i - ($nf - 1) / 2.0) * [pitch $l]} }
proc ring_x {l nf} { expr {$nf * [pitch $l] / 2.0 + 0.59} }

# Via2 from a diffusion stripe (Metal2) to a Metal3 bus
proc drop {x y1 y2} { rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }

# Via1 and Via2 from a Metal1-only diffusion stripe to a Metal3 bus
proc drop_m1 {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
    rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Via1 from a Metal1-only diffusion stripe to a Metal2 supply bus
proc tie_m1 {x y1 y2} {
    rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
}

# Buses over a pair row whose contacts span lo to hi: the two tank buses on
# Metal3 at the ends and the supply bus on Metal2 between them
proc row_buses {lo hi {width 0.6} {gap 0.25}} {
    list [list $lo [expr {$lo + $width}]] \
        [list [expr {$lo + $width + $gap}] [expr {$hi - $width - $gap}]] \
        [list [expr {$hi - $width}] $hi]
}

# Gate pad raised on Metal2 to a Metal3 bus
proc gate_up {x yc w y1 y2} {
    rect metal2 [expr {$x - 0.13}] [expr {$yc + $w / 2.0}] [expr {$x + 0.13}] $y2
    rect via2 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# Dummy gate tied on Metal1 to the top side of its guard ring
proc dummy_gate {x yc w} {
    rect metal1 [expr {$x - 0.15}] [expr {$yc + $w / 2.0}] [expr {$x + 0.15}] \
        [expr {$yc + $w / 2.0 + 0.65}]
    rect metal2 [expr {$x - 0.13}] [expr {$yc + $w / 2.0}] [expr {$x + 0.13}] \
        [expr {$yc + $w / 2.0 + 0.6}]
}

# Guard ring tied to a Metal3 bus at its left (side -1) or right (side 1) edge
proc ring_tie {xc l nf side y1 y2 {reach 1.0}} {
    set outer [expr {$xc + $side * [ring_x $l $nf]}]
    set inner [expr {$outer - $side * 0.16}]
    set far   [expr {$outer + $side * 0.7}]
    rect metal1 $inner $y1 $far $y2
    rect metal2 $outer $y1 $far $y2
    rect metal3 [expr {$outer - $side * $reach}] $y1 $far $y2
    set v1 [expr {$outer + $side * 0.1}]
    set v2 [expr {$outer + $side * 0.6}]
    rect via1 $v1 [expr {$y1 + 0.06}] $v2 [expr {$y2 - 0.06}]
    rect via2 $v1 [expr {$y1 + 0.06}] $v2 [expr {$y2 - 0.06}]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set tank_x    20.0
set trunk_w    4.0
set top_y    366.0

set yn         0.0
set yp        14.0
set yt        15.0
set tail_x    70.0
set md_x    -100.0

# ----------------------------------------------------------------------------
# NMOS pair
# ----------------------------------------------------------------------------
# One row of 62 fingers sharing diffusions, a dummy at each end.  Finger
# pairs share a drain and follow A B B A, so both devices have one centroid.
# Contacts cover half of each NMOS finger and 60% of each PMOS finger,
# since the Metal1 stripes beside the gates carried most of the wiring
# capacitance of the tank.  The supply bus is Metal2 between the two tank
# buses on Metal3.
set nf 62
device nrow sg13_lv_nmos 0 $yn w 5 l 0.4 nf $nf guard 1 topc 1 botc 0 conn_gates 0 \
    diffcov 50 viasrc 0 viadrn 0

lassign [row_buses [expr {$yn - 1.31}] [expr {$yn + 1.12}]] outp_bus vss_bus outn_bus
set gate_a   [list [expr {$yn + 3.50}] [expr {$yn + 4.30}]]
set gate_b   [list [expr {$yn + 5.50}] [expr {$yn + 6.30}]]
set x0 [diff_x 0 0.4 $nf 0]
set x1 [diff_x 0 0.4 $nf $nf]
set ring [ring_x 0.4 $nf]
rect metal2 -$ring [lindex $vss_bus 0] $ring [lindex $vss_bus 1]
foreach bus [list $outp_bus $outn_bus] {
    rect metal3 [expr {$x0 - 0.1}] [lindex $bus 0] [expr {$x1 + 0.1}] [lindex $bus 1]
}
foreach bus [list $gate_a $gate_b] {
    rect metal3 [gate_x 0 0.4 $nf 1] [lindex $bus 0] [gate_x 0 0.4 $nf [expr {$nf - 2}]] [lindex $bus 1]
}

for {set j 0} {$j <= $nf} {incr j} {
    set x [diff_x 0 0.4 $nf $j]
    if {$j % 2 == 1 || $j == 0 || $j == $nf} {
        tie_m1 $x {*}$vss_bus
    } elseif {((($j - 2) / 2) % 4) in {0 3}} {
        drop_m1 $x [expr {[lindex $outp_bus 0] + 0.05}] [expr {[lindex $outp_bus 1] - 0.05}]
    } else {
        drop_m1 $x [expr {[lindex $outn_bus 0] + 0.05}] [expr {[lindex $outn_bus 1] - 0.05}]
    }
}
for {set i 1} {$i < $nf - 1} {incr i} {
    set unit [expr {($i - 1) / 2}]
    set gate [expr {($unit % 4) in {0 3} ? $gate_a : $gate_b}]
    gate_up [gate_x 0 0.4 $nf $i] $yn 5 {*}$gate
}
dummy_gate [gate_x 0 0.4 $nf 0] $yn 5
dummy_gate [gate_x 0 0.4 $nf [expr {$nf - 1}]] $yn 5
ring_tie 0 0.4 $nf -1 {*}$vss_bus
ring_tie 0 0.4 $nf 1 {*}$vss_bus

# ----------------------------------------------------------------------------
# PMOS pair
# ----------------------------------------------------------------------------
set nf 122
device prow sg13_lv_pmos 0 $yp w 4 l 0.4 nf $nf guard 1 topc 1 botc 0 conn_gates 0 \
    diffcov 60 viasrc 0 viadrn 0

lassign [row_buses [expr {$yp - 1.255}] [expr {$yp + 1.065}]] poutp_bus tail_bus poutn_bus
set gp1_bus   [list [expr {$yp + 3.20}] [expr {$yp + 4.00}]]
set gp2_bus   [list [expr {$yp + 4.50}] [expr {$yp + 5.30}]]
set x0 [diff_x 0 0.4 $nf 0]
set x1 [diff_x 0 0.4 $nf $nf]
set ring [ring_x 0.4 $nf]
rect metal2 -$ring [lindex $tail_bus 0] $ring [lindex $tail_bus 1]
foreach bus [list $poutp_bus $poutn_bus] {
    rect metal3 [expr {$x0 - 0.1}] [lindex $bus 0] [expr {$x1 + 0.1}] [lindex $bus 1]
}
foreach bus [list $gp1_bus $gp2_bus] {
    rect metal3 [gate_x 0 0.4 $nf 1] [lindex $bus 0] [gate_x 0 0.4 $nf [expr {$nf - 2}]] [lindex $bus 1]
}

for {set j 0} {$j <= $nf} {incr j} {
    set x [diff_x 0 0.4 $nf $j]
    if {$j % 2 == 1 || $j == 0 || $j == $nf} {
        tie_m1 $x {*}$tail_bus
    } elseif {((($j - 2) / 2) % 4) in {0 3}} {
        drop_m1 $x [expr {[lindex $poutp_bus 0] + 0.05}] [expr {[lindex $poutp_bus 1] - 0.05}]
    } else {
        drop_m1 $x [expr {[lindex $poutn_bus 0] + 0.05}] [expr {[lindex $poutn_bus 1] - 0.05}]
    }
}
for {set i 1} {$i < $nf - 1} {incr i} {
    set unit [expr {($i - 1) / 2}]
    set gate [expr {($unit % 4) in {0 3} ? $gp1_bus : $gp2_bus}]
    gate_up [gate_x 0 0.4 $nf $i] $yp 4 {*}$gate
}
dummy_gate [gate_x 0 0.4 $nf 0] $yp 4
dummy_gate [gate_x 0 0.4 $nf [expr {$nf - 1}]] $yp 4
ring_tie 0 0.4 $nf -1 {*}$tail_bus
ring_tie 0 0.4 $nf 1 {*}$tail_bus

# ----------------------------------------------------------------------------
# Tail halves and bias diode
# ----------------------------------------------------------------------------
set nf 58
set vdd_bus [list [expr {$yt + 0.00}] [expr {$yt + 4.00}]]
set ib_bus  [list [expr {$yt + 4.95}] [expr {$yt + 5.45}]]
foreach side {-1 1} {
    rect metal3 [expr {$side * ([ring_x 0.4 122] - 0.9)}] [lindex $tail_bus 0] \
        [expr {$side * ($tail_x + [ring_x 0.26 $nf] + 0.7)}] [lindex $tail_bus 1]
}
rect metal3 [expr {$md_x - 0.5}] [lindex $ib_bus 0] \
    [expr {$tail_x + [ring_x 0.26 $nf]}] [lindex $ib_bus 1]
foreach side {-1 1} {
    set xc [expr {$side * $tail_x}]
    device tail[expr {$side < 0 ? "_left" : "_right"}] sg13_lv_pmos $xc $yt \
        w 10 l 0.26 nf $nf guard 1 topc 1 botc 0 conn_gates 1
    set x0 [diff_x $xc 0.26 $nf 0]
    set x1 [diff_x $xc 0.26 $nf $nf]
    rect metal3 [expr {$x0 - 0.1}] [expr {$yt - 4.5}] [expr {$x1 + 0.1}] [lindex $tail_bus 1]
    rect metal3 [expr {$x0 - 0.1}] [lindex $vdd_bus 0] [expr {$x1 + 0.1}] [lindex $vdd_bus 1]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [diff_x $xc 0.26 $nf $j]
        if {$j % 2 == 0} {
            drop $x {*}$vdd_bus
        } else {
            drop $x [expr {$yt - 4.4}] [lindex $tail_bus 1]
        }
    }
    set g0 [gate_x $xc 0.26 $nf 0]
    set g1 [gate_x $xc 0.26 $nf [expr {$nf - 1}]]
    rect metal2 [expr {$g0 - 0.13}] [expr {$yt + 5.0}] [expr {$g1 + 0.13}] [expr {$yt + 5.27}]
    for {set i 0} {$i < $nf} {incr i 8} {
        set x [gate_x $xc 0.26 $nf $i]
        rect metal2 [expr {$x - 0.13}] [expr {$yt + 5.0}] [expr {$x + 0.13}] [lindex $ib_bus 1]
        rect via2 [expr {$x - 0.13}] [expr {$yt + 5.0}] \
            [expr {$x + 0.13}] [expr {[lindex $ib_bus 1] - 0.05}]
    }
    ring_tie $xc 0.26 $nf $side {*}$vdd_bus
}
rect metal3 [expr {$md_x + 0.35}] [lindex $vdd_bus 0] [expr {-$tail_x}] [lindex $vdd_bus 1]

# The diode's sources sit on its guard ring, and drain and gates meet on Metal3.
device diode sg13_lv_pmos $md_x $yt w 4 l 0.26 nf 2 guard 1 topc 1 botc 0 conn_gates 1
drop [diff_x $md_x 0.26 2 2] [expr {[lindex $vdd_bus 0] + 0.05}] [expr {$yt + 1.7}]
rect metal3 [expr {$md_x - 0.1}] [expr {$yt - 2.0}] [expr {$md_x + 0.1}] [lindex $ib_bus 1]
drop $md_x [expr {$yt - 1.9}] [expr {$yt - 0.6}]
rect metal2 [expr {$md_x - 0.45}] [expr {$yt + 2.0}] [expr {$md_x + 0.45}] [expr {$yt + 2.27}]
rect via2 [expr {$md_x - 0.1}] [expr {$yt + 2.0}] [expr {$md_x + 0.1}] [expr {$yt + 2.27}]
foreach side {-1 1} {
    rect metal1 [expr {$md_x + $side * 1.15}] [expr {$yt - 1.0}] [expr {$md_x + $side * 0.6}] [expr {$yt + 0.5}]
}
ring_tie $md_x 0.26 2 1 {*}$vdd_bus 0.3


# ----------------------------------------------------------------------------
# Supply rails
# ----------------------------------------------------------------------------
set rail_vdd 108.0
set rail_vss 112.0
set rail_top 366.0

# Both tail halves meet on Metal4 above the ib bus.
foreach side {-1 1} {
    set x [expr {$side * 60.0}]
    stack $x 18.4 3 4
    rect metal4 [expr {$x - 0.5}] 18.0 [expr {$x + 0.5}] 22.0
    stack [expr {$side * 80.0}] 18.4 3 4
    rect metal4 [expr {$side * 80.0}] 18.0 [expr {$side * $rail_vdd}] 18.8
}
rect metal4 -60.5 21.2 60.5 22.0
foreach side {-1 1} {
    rect metal4 [expr {$side * ($rail_vdd - 1.0)}] -4.0 [expr {$side * ($rail_vdd + 1.0)}] $rail_top
    rect metal4 [expr {$side * ($rail_vss - 1.0)}] -4.0 [expr {$side * ($rail_vss + 1.0)}] $rail_top
    rect metal3 [expr {$side * [ring_x 0.4 62]}] [lindex $vss_bus 0] \
        [expr {$side * ($rail_vss + 1.0)}] [lindex $vss_bus 1]
    rect via3 [expr {$side * ($rail_vss - 0.9)}] [expr {[lindex $vss_bus 0] + 0.05}] \
        [expr {$side * ($rail_vss + 0.9)}] [expr {[lindex $vss_bus 1] - 0.05}]
}

# ----------------------------------------------------------------------------
# Common-mode sense and PMOS gate bias
# ----------------------------------------------------------------------------
# RS1 and RS2 hang under the NMOS row from its drain buses.  Their far ends,
# RB and the gate resistors meet on the vbp spine at x = 0.
set rs_x 23.0
set rs_y -16.5
foreach side {-1 1} name {rs1 rs2} bus [list $outp_bus $outn_bus] {
    set x [expr {$side * $rs_x}]
    lassign [resistor $name $x $rs_y 0.5 20] top bottom
    stack $x $top 2 4
    stack $x [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}] 3 4
    rect metal4 [expr {$x - 0.5}] $top [expr {$x + 0.5}] [lindex $bus 1]
    stack $x $bottom 2 3
}
lassign [resistor rb 3.0 -23.0 0.5 5] top bottom
set vbp_y [expr {$rs_y - 10.0 - 0.41}]
rect metal3 [expr {-$rs_x - 0.5}] [expr {$vbp_y - 0.5}] [expr {$rs_x + 0.5}] [expr {$vbp_y + 0.5}]
stack 3.0 $bottom 2 3
rect metal3 2.5 $bottom 3.5 $vbp_y
stack 3.0 $top 2 4
rect metal4 2.5 $top 3.5 [lindex $vss_bus 1]
stack [diff_x 0 0.4 62 35] [expr {([lindex $vss_bus 0] + [lindex $vss_bus 1]) / 2.0}] 2 4 0.25

set rg_y 8.3
foreach side {-1 1} name {rg1 rg2} bus [list $gp1_bus $gp2_bus] {
    lassign [resistor $name [expr {$side * 6.5}] $rg_y 0.5 5 1] right left
    set outer [expr {$side < 0 ? $left : $right}]
    set inner [expr {$side < 0 ? $right : $left}]
    stack $outer $rg_y 2 4
    rect metal4 [expr {$outer - 0.5}] $rg_y [expr {$outer + 0.5}] [lindex $bus 1]
    stack $outer [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}] 3 4
    stack $inner $rg_y 2 3
    rect metal3 $inner [expr {$rg_y - 0.5}] 0 [expr {$rg_y + 0.5}]
}
stack 0 $rg_y 3 4
stack 0 $vbp_y 3 4
rect metal4 -0.5 $vbp_y 0.5 $rg_y

# ----------------------------------------------------------------------------
# PMOS gate coupling
# ----------------------------------------------------------------------------
# Four 20 um units per side, because the kit's MIM generator stops at 30 um.
# Their bottom plates meet on a Metal5 strap that drops onto the gate bus.
set cc_y {35.0 57.0 79.0 101.0}
foreach side {-1 1} net {cc2 cc1} bus [list $gp2_bus $gp1_bus] {
    set x [expr {$side * $tank_x}]
    set index 0
    foreach y $cc_y {
        mim $net[lindex {a b c d} $index] $x $y 20
        incr index
    }
    set strap [expr {$side * 30.7}]
    set y0 [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
    stack $strap $y0 3 5
    rect metal5 [expr {$strap - 0.7}] $y0 [expr {$strap + 0.7}] [expr {[lindex $cc_y end] + 10.0}]
}

# ----------------------------------------------------------------------------
# Varactor ladder
# ----------------------------------------------------------------------------
# CL1 on vb1 sits left and CL2 on vb2 right.  vb1 crosses on Metal4 at
# y = 69 and vb2 on Metal3 at y = 71.5.
set vb1_y 69.0
set vb2_y 71.5
foreach side {-1 1} net {cl1 cl2} {
    set index 0
    foreach y {35.0 57.0} {
        foreach x {52.0 74.0} {
            mim $net[lindex {a b c d} $index] [expr {$side * $x}] $y 20
            incr index
        }
        rect metal5 [expr {$side * 62.6}] [expr {$y - 1.0}] [expr {$side * 63.4}] [expr {$y + 1.0}]
        rect metal6 [expr {$side * 61.8}] [expr {$y - 1.5}] [expr {$side * 64.2}] [expr {$y + 1.5}]
    }
    foreach x {52.0 74.0} {
        rect metal5 [expr {$side * ($x - 1.0)}] 45.6 [expr {$side * ($x + 1.0)}] 46.4
        rect metal6 [expr {$side * ($x - 1.5)}] 44.8 [expr {$side * ($x + 1.5)}] 47.2
    }
    rect metal5 [expr {$side * 84.6}] 34.0 [expr {$side * ($rail_vss + 0.8)}] 36.0
    stack [expr {$side * $rail_vss}] 35.0 4 5
    set x [expr {$side * 52.0}]
    set y [expr {$side < 0 ? $vb1_y : $vb2_y}]
    rect metal6 [expr {$x - 1.5}] 66.0 [expr {$x + 1.5}] [expr {$y + 0.82}]
    stack $x $y [expr {$side < 0 ? 4 : 3}] 6
}

# RL3 and RL2 stand on the left, RL1 on the right.
lassign [resistor rl3 -97.0 36.0 0.5 21.2] rl3_top rl3_bottom
lassign [resistor rl2 -97.0 57.0 0.5 14.1] rl2_top rl2_bottom
lassign [resistor rl1 97.0 78.0 0.5 10.8] rl1_top rl1_bottom
rect metal2 -97.5 $rl3_top -96.5 $rl2_bottom
stack -97.0 $rl3_bottom 2 3
rect metal3 [expr {-$rail_vss - 0.8}] [expr {$rl3_bottom - 0.4}] -97.0 [expr {$rl3_bottom + 0.4}]
stack -$rail_vss $rl3_bottom 3 4
stack -97.0 [expr {$rl3_top + 0.5}] 2 4
rect metal4 -97.5 [expr {$rl3_top + 0.5}] -96.5 $vb1_y
rect metal4 -97.5 [expr {$vb1_y - 0.4}] 37.5 [expr {$vb1_y + 0.4}]
stack -97.0 $rl2_top 2 3
rect metal3 -97.5 $rl2_top -96.5 $vb2_y
rect metal3 -97.5 [expr {$vb2_y - 0.4}] 97.5 [expr {$vb2_y + 0.4}]
stack 97.0 $rl1_bottom 2 3
rect metal3 96.5 $vb2_y 97.5 $rl1_bottom
stack 97.0 $rl1_top 2 3
rect metal3 97.0 [expr {$rl1_top - 0.4}] [expr {$rail_vdd + 0.8}] [expr {$rl1_top + 0.4}]
stack $rail_vdd $rl1_top 3 4
box values -92.0 [expr {$vb1_y - 0.4}] -91.0 [expr {$vb1_y + 0.4}]
label vb1 c metal4
box values -92.0 [expr {$vb2_y - 0.4}] -91.0 [expr {$vb2_y + 0.4}]
label vb2 c metal3

# ----------------------------------------------------------------------------
# Varactor sections
# ----------------------------------------------------------------------------
# Each section is a coupling capacitor on the trunk, a gate resistor to its
# ladder tap and rows of 1 um fingers whose diffusions all sit on vctrl.
set vctrl_x 74.6
set rf3_x   78.6
set rv_x    37.0
set gv_x    38.4
set sections {
    1 125.0  24.1 38 3 vb1
    2 151.35 24.6 38 2 vb2
    3 178.2  25.1 30 3 vb3
}
set vctrl_rows {}
foreach {k yc side_a nf rows tap} $sections {
    foreach side {-1 1} suffix {p n} {
        set half [expr {$side_a / 2.0 + 0.6}]
        mim cv$k$suffix [expr {$side * $tank_x}] $yc $side_a

        # Finger rows
        set xc [expr {$side * (39.19 + $nf * [pitch 0.5] / 2.0 + 0.59)}]
        set row_y {}
        for {set r 0} {$r < $rows} {incr r} {
            lappend row_y [expr {$yc + ($r - ($rows - 1) / 2.0) * 3.6}]
        }
        foreach y $row_y r [lrange {a b c} 0 [expr {$rows - 1}]] {
            device mv$k$suffix$r sg13_lv_nmos $xc $y w 1 l 0.5 nf $nf guard 1 topc 1 botc 0 \
                conn_gates 1 viasrc 0 viadrn 0 viagate 0
            set x0 [diff_x $xc 0.5 $nf 0]
            set x1 [diff_x $xc 0.5 $nf $nf]
            rect metal3 [expr {$side < 0 ? $x1 + 0.1 : $x0 - 0.1}] [expr {$y - 0.42}] \
                [expr {$side * ($vctrl_x + 0.3)}] [expr {$y + 0.23}]
            for {set j 0} {$j <= $nf} {incr j} {
                set x [diff_x $xc 0.5 $nf $j]
                rect metal2 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y + 0.2}]
                rect via1 [expr {$x - 0.1}] [expr {$y - 0.42}] [expr {$x + 0.1}] [expr {$y + 0.17}]
                rect via2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            }

            # The generator's gate strap is widened on Metal1 and doubled on
            # Metal2, since the 1 um diffusions leave no room for Metal2 pads.
            set g0 [gate_x $xc 0.5 $nf 0]
            set g1 [gate_x $xc 0.5 $nf [expr {$nf - 1}]]
            rect metal1 [expr {min($g0, $g1) - 0.26}] [expr {$y + 0.545}] \
                [expr {max($g0, $g1) + 0.26}] [expr {$y + 0.82}]
            for {set i 0} {$i < $nf} {incr i 4} {
                set x [gate_x $xc 0.5 $nf $i]
                rect via1 [expr {$x - 0.2}] [expr {$y + 0.58}] [expr {$x + 0.2}] [expr {$y + 0.78}]
            }
            set inner [expr {$side * ($gv_x + 0.25)}]
            set far [expr {$side < 0 ? min($g0, $g1) - 0.26 : max($g0, $g1) + 0.26}]
            rect metal2 $far [expr {$y + 0.55}] $inner [expr {$y + 0.87}]
        }
        set ring [expr {$nf * [pitch 0.5] / 2.0 + 0.59}]
        set outer [expr {$xc + $side * $ring}]
        for {set r 1} {$r < $rows} {incr r} {
            rect metal1 [expr {$outer - $side * 0.16}] [lindex $row_y [expr {$r - 1}]] \
                $outer [lindex $row_y $r]
        }
        set tie_y [expr {[lindex $row_y 0] - 0.2}]
        rect metal1 [expr {$outer - $side * 0.16}] [expr {$tie_y - 0.5}] \
            [expr {$side * 77.5}] [expr {$tie_y + 0.5}]
        stack [expr {$side * 77.0}] $tie_y 1 5
        rect metal5 [expr {$side * 77.0}] [expr {$tie_y - 0.8}] [expr {$side * ($rail_vss + 0.8)}] \
            [expr {$tie_y + 0.8}]
        stack [expr {$side * $rail_vss}] $tie_y 4 5
        rect metal3 [expr {$side * ($vctrl_x - 0.3)}] [lindex $row_y 0] \
            [expr {$side * ($vctrl_x + 0.3)}] [lindex $row_y end]

        # Gate node: rows, resistor and bottom plate
        lassign [resistor rv$k$suffix [expr {$side * $rv_x}] $yc 0.5 10] rv_top rv_bottom
        rect metal2 [expr {$side * ($gv_x - 0.25)}] [expr {[lindex $row_y 0] + 0.5}] \
            [expr {$side * ($gv_x + 0.25)}] [expr {$rv_top + 0.35}]
        rect metal2 [expr {$side * $rv_x}] [expr {$rv_top - 0.35}] [expr {$side * $gv_x}] [expr {$rv_top + 0.35}]
        stack [expr {$side * $gv_x}] [expr {$yc - 1.0}] 2 5
        rect metal5 [expr {$side * ($tank_x + $half - 0.5)}] [expr {$yc - 1.8}] [expr {$side * $gv_x}] [expr {$yc - 0.2}]
        stack [expr {$side * $rv_x}] $rv_bottom 2 4
        switch $tap {
            vb1 {
                rect metal4 [expr {$side * $rv_x - 0.4}] $vb1_y [expr {$side * $rv_x + 0.4}] $rv_bottom
            }
            vb2 {
                stack [expr {$side * 35.5}] $vb2_y 3 4
                rect metal4 [expr {$side * 35.5 - 0.4}] $vb2_y [expr {$side * 35.5 + 0.4}] $rv_bottom
                rect metal4 [expr {$side * 35.5}] [expr {$rv_bottom - 0.4}] [expr {$side * $rv_x}] [expr {$rv_bottom + 0.4}]
            }
            vb3 {
                rect metal4 [expr {$side * $rv_x}] [expr {$rv_bottom - 0.4}] [expr {$side * ($rf3_x + 0.4)}] \
                    [expr {$rv_bottom + 0.4}]
                set rf3_y $rv_bottom
            }
        }
    }
}
foreach side {-1 1} {
    rect metal3 [expr {$side * ($vctrl_x - 0.3)}] [expr {125.0 - 3.6}] \
        [expr {$side * ($vctrl_x + 0.3)}] [expr {178.2 + 3.6}]
}
set vctrl_y [expr {125.0 + 2.0}]
rect metal3 [expr {-$vctrl_x - 0.3}] [expr {$vctrl_y - 0.3}] [expr {$vctrl_x + 0.3}] [expr {$vctrl_y + 0.3}]
port_label vctrl metal3 -1.0 [expr {$vctrl_y - 0.3}] 1.0 [expr {$vctrl_y + 0.3}]

# ----------------------------------------------------------------------------
# Top section bias filter
# ----------------------------------------------------------------------------
# RF3 lies between the ties of sections 2 and 3 and feeds the top section's
# gate resistor on Metal4.  CF3 is two units below it, between the ties of
# sections 1 and 2 and under section 1, with its top plates strapped on
# TopMetal1 up to the bias node.
set rf3_at 162.0
foreach side {-1 1} suffix {p n} {
    lassign [resistor rf3$suffix [expr {$side * ($rf3_x + 10.41)}] $rf3_at 0.5 20 1] right left
    set inner [expr {$side < 0 ? $right : $left}]
    set outer [expr {$side < 0 ? $left : $right}]
    stack $inner $rf3_at 2 4
    stack $outer $rf3_at 2 4
    rect metal4 [expr {$outer - $side * 0.4}] [expr {$rf3_at - 0.4}] [expr {$side * ($rail_vdd + 0.8)}] \
        [expr {$rf3_at + 0.4}]
    rect metal4 [expr {$side * $rf3_x - 0.4}] [expr {$rf3_at - 0.6}] [expr {$side * $rf3_x + 0.4}] \
        [expr {$rf3_y + 0.4}]
    box values [expr {$side * $rf3_x - 0.4}] [expr {$rf3_at + 2.0}] [expr {$side * $rf3_x + 0.4}] \
        [expr {$rf3_at + 3.0}]
    label vb3$suffix c metal4

    set x [expr {$side * 90.0}]
    mim cf3${suffix}a $x 105.0 20
    mim cf3${suffix}b $x 135.3 20
    rect metal6 [expr {$x - 1.5}] 105.0 [expr {$x + 1.5}] 158.0
    stack [expr {$side * 83.0}] 157.0 4 6
    rect metal6 [expr {$side * 83.0}] 156.0 $x 158.0
    rect metal4 [expr {$side * $rf3_x}] 156.2 [expr {$side * 83.0}] 157.8
    rect metal4 [expr {$side * $rf3_x - 0.4}] 156.2 [expr {$side * $rf3_x + 0.4}] $rf3_at
    foreach y {105.0 135.3} {
        rect metal5 [expr {$side * 99.0}] [expr {$y - 1.0}] [expr {$side * ($rail_vss + 0.8)}] [expr {$y + 1.0}]
        stack [expr {$side * $rail_vss}] $y 4 5
    }
}

# ----------------------------------------------------------------------------
# Capacitor bank
# ----------------------------------------------------------------------------
# One unit a row: the outp plate, its switch on the axis and the outn plate.
# Bit k takes 2^k rows.  Each bit's bias resistors lie in the gap above its
# first row, and its inverter sits on the left with its b and bb lines.
set unit_pitch 11.2
set bank_y0   197.6
set bit_of {0 1 1 2 2 2 2 3 3 3 3 3 3 3 3}
set inverter_x -45.0

# Switch finger width with its node rows, gate strap and ring inset.  The
# node rows must stay inside the finger's Metal2 stripes.
set switch_w   3.75
set sp_y      -1.35
set sn_y       0.05
set strap_y    1.86
set ring_in    2.28

for {set r 0} {$r < 15} {incr r} {
    set yc [expr {$bank_y0 + $r * $unit_pitch}]
    set k [lindex $bit_of $r]
    mim cb${k}p$r -$tank_x $yc 9.1
    mim cb${k}n$r $tank_x $yc 9.1
    device ms$k.$r sg13_lv_nmos 0 $yc w $switch_w l 0.13 nf 4 guard 1 topc 1 botc 0 conn_gates 1

    # Switch diffusions alternate between the two plates
    rect metal3 -3.6 [expr {$yc + $sp_y - 0.35}] 1.12 [expr {$yc + $sp_y + 0.35}]
    rect metal3 -1.12 [expr {$yc + $sn_y - 0.35}] 3.6 [expr {$yc + $sn_y + 0.35}]
    for {set j 0} {$j <= 4} {incr j} {
        set y [expr {$yc + ($j % 2 == 0 ? $sp_y : $sn_y)}]
        drop [diff_x 0 0.13 4 $j] [expr {$y - 0.3}] [expr {$y + 0.3}]
    }
    stack -2.8 [expr {$yc + $sp_y}] 3 5
    stack 2.8 [expr {$yc + $sn_y}] 3 5
    rect metal5 [expr {-$tank_x + 5.15}] [expr {$yc + $sp_y - 0.82}] -2.8 [expr {$yc + $sp_y + 0.82}]
    rect metal5 2.8 [expr {$yc + $sn_y - 0.82}] [expr {$tank_x - 5.15}] [expr {$yc + $sn_y + 0.82}]

    # Gate strap and riser to the bit line
    rect metal2 -0.9 [expr {$yc + $strap_y}] 0.9 [expr {$yc + $strap_y + 0.27}]
    rect metal2 -0.3 [expr {$yc + $strap_y}] 0.3 [expr {$yc + 3.5}]
    stack 0 [expr {$yc + 3.5}] 2 4

    # Guard rings chained on Metal1 up the axis
    if {$r < 14} {
        rect metal1 1.35 [expr {$yc + $ring_in}] 1.61 [expr {$yc + $unit_pitch - $ring_in}]
    }
}

for {set k 0} {$k < 4} {incr k} {
    set first [lsearch $bit_of $k]
    set last  [lsearch -all $bit_of $k]
    set last  [lindex $last end]
    set yc    [expr {$bank_y0 + $first * $unit_pitch}]
    set y_end [expr {$bank_y0 + $last * $unit_pitch}]
    set y_res [expr {$yc + 5.6}]
    set y_b   [expr {$yc + 4.2}]
    set y_bb  [expr {$yc + 7.0}]

    # Bit and switch-node lines
    rect metal4 -0.4 [expr {$yc + 3.5}] 0.4 [expr {$y_end + 3.5}]
    rect metal4 -3.2 [expr {$yc + $sp_y}] -2.4 [expr {max($y_end + $sp_y, $y_res + 0.5)}]
    rect metal4 2.4 [expr {$yc + $sn_y}] 3.2 [expr {max($y_end + $sn_y, $y_res + 0.5)}]

    # Bias resistors to the inverted bit
    foreach side {-1 1} suffix {p n} {
        lassign [resistor rb$k$suffix [expr {$side * 14.25}] $y_res 0.5 20 1] right left
        set inner [expr {$side < 0 ? $right : $left}]
        set outer [expr {$side < 0 ? $left : $right}]
        stack $inner $y_res 2 4
        rect metal4 $inner [expr {$y_res - 0.5}] [expr {$side * 2.4}] [expr {$y_res + 0.5}]
        stack $outer $y_res 2 3
        rect metal3 [expr {$outer - 0.3}] $y_res [expr {$outer + 0.3}] [expr {$y_bb + 0.3}]
    }

    # Inverter, flipped so that its gates face the bit line
    set y0 [expr {$y_b + 2.0}]
    set xp $inverter_x
    set xn [expr {$inverter_x + 3.5}]
    device_turned mip$k sg13_lv_pmos $xp $y0 v w 2 l 0.13 nf 1 guard 1 topc 1 botc 0
    device_turned min$k sg13_lv_nmos $xn $y0 v w 1 l 0.13 nf 1 guard 1 topc 1 botc 0
    foreach x [list $xp $xn] w {2 1} {
        rect metal2 [expr {$x - 0.13}] [expr {$y_b - 0.25}] [expr {$x + 0.13}] [expr {$y0 - $w / 2.0}]
        rect via2 [expr {$x - 0.13}] [expr {$y_b - 0.2}] [expr {$x + 0.13}] [expr {$y_b + 0.2}]
        rect metal1 [expr {$x + 0.155}] [expr {$y0 + $w / 2.0 - 0.6}] [expr {$x + 0.355}] \
            [expr {$y0 + $w / 2.0 + 0.65}]
        rect via2 [expr {$x - 0.355}] [expr {$y0 - 0.2}] [expr {$x - 0.155}] [expr {$y0 + 0.4}]
        rect metal3 [expr {$x - 0.355}] [expr {$y0 - 0.2}] [expr {$x - 0.155}] [expr {$y_bb + 0.3}]
    }
    rect metal3 [expr {$xp - 0.355}] [expr {$y_bb - 0.3}] [expr {14.25 + 10.91}] [expr {$y_bb + 0.3}]
    rect metal3 [expr {$xp - 0.13}] [expr {$y_b - 0.25}] 0.4 [expr {$y_b + 0.25}]
    port_label b$k metal3 [expr {$xp - 0.13}] [expr {$y_b - 0.25}] [expr {$xp + 1.0}] [expr {$y_b + 0.25}]

    # Inverter supplies: the PMOS ring to vdd on Metal4, the NMOS ring to
    # vss on Metal5 over the vdd rail
    set tie_y [expr {$y0 - 0.5}]
    rect metal1 [expr {$xp - 0.685}] [expr {$tie_y - 0.4}] [expr {$xp - 1.7}] [expr {$tie_y + 0.4}]
    stack [expr {$xp - 1.2}] $tie_y 1 4
    rect metal4 [expr {-$rail_vdd - 0.8}] [expr {$tie_y - 0.4}] [expr {$xp - 1.2}] [expr {$tie_y + 0.4}]
    stack -$rail_vdd $tie_y 3 4
    rect metal1 [expr {$xn + 0.685}] [expr {$tie_y - 0.4}] [expr {$xn + 1.7}] [expr {$tie_y + 0.4}]
    stack [expr {$xn + 1.2}] $tie_y 1 5
    rect metal5 [expr {-$rail_vss - 0.8}] [expr {$tie_y - 0.8}] [expr {$xn + 1.2}] [expr {$tie_y + 0.8}]
    stack -$rail_vss $tie_y 4 5
}

# Switch rings to vss over the top of the bank
set ring_top [expr {$bank_y0 + 14 * $unit_pitch + $ring_in}]
rect metal1 1.35 $ring_top 1.61 361.0
stack 1.2 361.5 1 5
rect metal5 [expr {-$rail_vss - 0.8}] 361.0 1.2 362.0
stack -$rail_vss 361.5 4 5

# ----------------------------------------------------------------------------
# Tank trunks
# ----------------------------------------------------------------------------
# Each tank net is one TopMetal1 trunk from the inductor port at the top edge,
# dropped by via stacks onto the Metal3 buses that it crosses.
foreach side {-1 1} net {outp outn} {
    set x [expr {$side * $tank_x}]
    rect metal6 [expr {$x - $trunk_w / 2}] [expr {$yn - 2.0}] [expr {$x + $trunk_w / 2}] $top_y
    port_label $net metal6 [expr {$x - $trunk_w / 2}] [expr {$top_y - 2.0}] \
        [expr {$x + $trunk_w / 2}] $top_y
}
foreach {x bus} [list -$tank_x $outp_bus -$tank_x $gate_b -$tank_x $poutp_bus \
                     $tank_x $outn_bus $tank_x $gate_a $tank_x $poutn_bus] {
    stack $x [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}] 3 6
}

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------
port_label vss metal3 [expr {-[ring_x 0.4 62] - 0.7}] [lindex $vss_bus 0] \
    [expr {-[ring_x 0.4 62] - 0.2}] [lindex $vss_bus 1]
port_label vdd metal3 [expr {-$tail_x - 2}] [lindex $vdd_bus 0] [expr {-$tail_x}] [lindex $vdd_bus 1]
port_label ib metal3 [expr {$md_x - 0.5}] [lindex $ib_bus 0] [expr {$md_x + 1.5}] [lindex $ib_bus 1]

select top cell
puts "drawn [box values]"
cif ostyle gdsii
gds write $out_dir/vco_core.gds
quit -noprompt
