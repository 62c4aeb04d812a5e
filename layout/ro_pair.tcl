# ro_pair: the two rings, their trim arrays, c_ref and the tap buffers
# Every cell is drawn in um from its lower-left corner, and generators are the kit's.

# ring oscillator and tap buffer
namespace eval ring {}

proc ring::um {value} {
    return [format %.3fum $value]
}

proc ring::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# metal pads 0.26 wide around one 0.19 cut, long in y unless pad is h
proc ring::via {x y {pad v}} {
    if {$pad eq "h"} {
        rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# One finger, gate centred on x. edge is the diffusion edge that faces the
# gap between the rows (top for nmos, bottom for pmos); gate says on which
# side of the diffusion the gate contact sits. The generator places the
# cell by its lower-left corner, so the offsets below are its poly and
# n-well overhangs.
proc ring::fet {name type w l x edge gate} {
    set half [expr {$l / 2.0 + 0.34}]
    if {$type eq "pmos"} {
        set half [expr {$half + 0.31}]
        set bottom $edge
        set overhang [expr {$gate eq "top" ? 0.31 : 0.37}]
    } else {
        set bottom [expr {$edge - $w}]
        set overhang [expr {$gate eq "top" ? 0.18 : 0.37}]
    }
    set top [expr {$gate eq "top"}]
    box values [um [expr {$x - $half}]] [um [expr {$bottom - $overhang}]] \
        [um [expr {$x - $half}]] [um [expr {$bottom - $overhang}]]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 \
        viasrc 0 viadrn 0 viagate 0 topc $top botc [expr {!$top}]
}

# psubdiff or nsubdiff under Metal1, with one row of contacts along the middle
proc ring::tap {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$middle - 0.08}] [expr {$x2 - 0.2}] [expr {$middle + 0.08}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$middle - 0.08}] [expr {$y1 + 0.2}] [expr {$middle + 0.08}] [expr {$y2 - 0.2}]
    }
}

# Both gate contacts of a strapped pair stay, but one of them carries no
# wire, so its pad is widened to the Metal1 minimum area.
proc ring::gate_pads {x yn yp} {
    rect metal1 [expr {$x - 0.3}] [expr {$yn + 0.14}] [expr {$x + 0.3}] [expr {$yn + 0.3}]
    rect metal1 [expr {$x - 0.3}] [expr {$yp - 0.3}] [expr {$x + 0.3}] [expr {$yp - 0.14}]
}

proc ring::pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

proc ring::ring_osc {labels} {
    cellname create ring_osc
    load ring_osc
    box values 0 0 0 0

    set width 19.82
    set height 41.42
    set yn 4.3
    set yp 6.55
    set t1 [expr {$yn + 0.63}]
    set t2 [expr {$yn + 1.09}]
    set t3 [expr {$yn + 1.55}]
    set vdd_rail [expr {$yp + 6.9}]

    # columns: dummies, stage 1, dummies, stage 2, stage 3
    set ca 4.65
    set cb 6.83
    set cc 8.64
    set cd 10.95
    set ce 14.13
    set cf 16.44
    set cg 17.815

    # devices
    fet dn1 nmos 0.75 1 $ca $yn bottom
    fet xn1 nmos 0.75 1 $cb $yn top
    fet xn2 nmos 2.9 0.26 $cc $yn top
    fet xn3 nmos 1.5 2 $cd $yn top
    fet dn2 nmos 1.5 2 $ce $yn bottom
    fet xn4 nmos 3 0.26 $cf $yn top
    fet xn5 nmos 2 0.13 $cg $yn top
    fet dp1 pmos 1.5 1 $ca $yp top
    fet xp1 pmos 1.5 1 $cb $yp bottom
    fet xp2 pmos 5.8 0.26 $cc $yp bottom
    fet xp3 pmos 4.5 1 $cd $yp bottom
    fet dp2 pmos 4.5 1 $ce $yp top
    fet xp4 pmos 6 0.26 $cf $yp bottom
    fet xp5 pmos 4 0.13 $cg $yp bottom

    # resistor, load end level with the load track
    set xr 1.8
    set yr [expr {$t1 + 17.54}]
    box values [um [expr {$xr - 0.7}]] [um [expr {$yr - 17.91}]] \
        [um [expr {$xr - 0.7}]] [um [expr {$yr - 17.91}]]
    magic::gencell sg13g2::rppd xr1 w 1 l 34.6 bar 0 guard 0
    set r_top [expr {$yr + 17.54}]

    # substrate ring and n-well tap rail
    tap psd psc 0 0 $width 0.62
    tap psd psc 0 [expr {$height - 0.62}] $width $height
    tap psd psc 0 0 0.62 $height
    tap psd psc [expr {$width - 0.62}] 0 $width $height
    rect nwell 3.5 [expr {$yp - 0.31}] 18.53 [expr {$vdd_rail + 0.6}]
    tap nsd nsc 3.81 [expr {$vdd_rail - 0.3}] 18.22 [expr {$vdd_rail + 0.3}]
    rect metal1 3.81 [expr {$vdd_rail - 0.35}] 18.22 [expr {$vdd_rail + 0.35}]

    # dummies and sources to their rails
    rect metal1 [expr {$ca - 0.82}] 0.5 [expr {$ca + 0.82}] [expr {$yn - 0.07}]
    rect metal1 [expr {$ce - 1.32}] 0.5 [expr {$ce + 1.32}] [expr {$yn - 0.07}]
    rect metal1 [expr {$ca - 0.82}] [expr {$yp + 0.07}] [expr {$ca + 0.82}] $vdd_rail
    rect metal1 [expr {$ce - 0.82}] [expr {$yp + 0.07}] [expr {$ce + 0.82}] $vdd_rail
    foreach {x} [list [expr {$cb - 0.69}] [expr {$cf - 0.32}] [expr {$cg - 0.255}]] {
        rect metal1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] [expr {$yn - 0.07}]
        rect metal1 [expr {$x - 0.13}] [expr {$yp + 0.07}] [expr {$x + 0.13}] $vdd_rail
    }

    # gates: poly across the gap, metal1 stubs to the tracks
    foreach {x half} [list $cb 0.5 $cc 0.13 $cd 0.5 $cf 0.13 $cg 0.065] {
        rect poly [expr {$x - $half}] [expr {$yn + 0.2}] [expr {$x + $half}] [expr {$yp - 0.2}]
        gate_pads $x $yn $yp
    }
    foreach {x} [list $cb $cc $cg] {
        rect metal1 [expr {$x - 0.13}] [expr {$yn + 0.14}] [expr {$x + 0.13}] [expr {$t1 + 0.13}]
    }
    rect metal1 [expr {$cd - 0.13}] [expr {$yn + 0.14}] [expr {$cd + 0.13}] [expr {$t2 + 0.13}]
    rect metal1 [expr {$cf - 0.13}] [expr {$t3 - 0.13}] [expr {$cf + 0.13}] [expr {$yp - 0.14}]

    # tracks in the gap: load and s2, s3, tap
    rect metal1 [expr {$xr - 0.48}] [expr {$t1 - 0.13}] [expr {$cc + 0.13}] [expr {$t1 + 0.13}]
    rect metal1 [expr {$cf + 0.14}] [expr {$t1 - 0.13}] [expr {$cg + 0.13}] [expr {$t1 + 0.13}]
    rect metal1 2.7 [expr {$t2 - 0.13}] [expr {$cg + 0.435}] [expr {$t2 + 0.13}]
    rect metal1 [expr {$cc + 0.14}] [expr {$t3 - 0.13}] 18.93 [expr {$t3 + 0.13}]

    # n1 and p1: bridge the neighbours, go round the tap drain to xn3 and xp3
    rect metal1 [expr {$cb + 0.56}] [expr {$yn - 0.6}] [expr {$cc - 0.19}] [expr {$yn - 0.2}]
    rect metal1 [expr {$cc - 0.45}] [expr {$yn - 3.32}] [expr {$cc - 0.19}] [expr {$yn - 0.07}]
    rect metal1 [expr {$cc - 0.45}] [expr {$yn - 3.32}] [expr {$cd + 1.32}] [expr {$yn - 3.06}]
    rect metal1 [expr {$cd + 1.06}] [expr {$yn - 3.32}] [expr {$cd + 1.32}] [expr {$yn - 1.4}]
    rect metal1 [expr {$cb + 0.56}] [expr {$yp + 0.4}] [expr {$cc - 0.19}] [expr {$yp + 1.0}]
    rect metal1 [expr {$cc - 0.45}] [expr {$yp + 5.7}] [expr {$cc - 0.19}] [expr {$yp + 6.31}]
    rect metal1 [expr {$cc - 0.45}] [expr {$yp + 6.05}] [expr {$cd - 0.56}] [expr {$yp + 6.31}]
    rect metal1 [expr {$cd - 0.82}] [expr {$yp + 4.4}] [expr {$cd - 0.56}] [expr {$yp + 6.31}]

    # drains across the gap on Metal2: tap, s2, s3
    foreach {x} [list [expr {$cc + 0.32}] [expr {$cf + 0.32}] [expr {$cg + 0.255}]] {
        rect metal2 [expr {$x - 0.13}] [expr {$yn - 0.53}] [expr {$x + 0.13}] [expr {$yp + 0.53}]
    }

    # xn3 drain up to vdd, xp3 drain down to the dummy nmos
    set x [expr {$cd - 1.19}]
    rect metal2 [expr {$x - 0.13}] [expr {$yn - 0.53}] [expr {$x + 0.13}] [expr {$vdd_rail + 0.18}]
    set x [expr {$cd + 0.69}]
    rect metal2 [expr {$x - 0.13}] [expr {$yn - 0.48}] [expr {$x + 0.13}] [expr {$yp + 0.53}]
    rect metal2 [expr {$x - 0.13}] [expr {$yn - 0.48}] [expr {$ce + 0.13}] [expr {$yn - 0.22}]

    # s3 up beside the resistor to its far end
    rect metal2 2.75 [expr {$t2 - 0.18}] 3.01 [expr {$r_top + 0.185}]
    rect metal2 [expr {$xr - 0.43}] [expr {$r_top - 0.185}] 3.01 [expr {$r_top + 0.185}]

    # landings: load on the left edge, tap and vdd on the right edge
    rect metal2 0 [expr {$t1 - 0.185}] [expr {$xr + 0.43}] [expr {$t1 + 0.185}]
    rect metal2 18.62 [expr {$t3 - 0.25}] $width [expr {$t3 + 0.25}]
    rect metal2 16.8 [expr {$vdd_rail - 0.25}] $width [expr {$vdd_rail + 0.25}]

    # vias
    foreach {x} [list [expr {$cc + 0.32}] [expr {$cf + 0.32}] [expr {$cg + 0.255}]] {
        via $x [expr {$yn - 0.35}]
        via $x [expr {$yp + 0.35}]
    }
    via [expr {$cd - 1.19}] [expr {$yn - 0.35}]
    via [expr {$cd + 0.69}] [expr {$yp + 0.35}]
    via [expr {$cc + 0.32}] $t3 h
    via [expr {$cf + 0.32}] $t1 h
    via [expr {$cg + 0.255}] $t2 h
    via 2.88 $t2 h
    via 18.75 $t3 h
    via $ce [expr {$yn - 0.35}]
    via [expr {$cd - 1.19}] $vdd_rail
    via 17.2 $vdd_rail
    via 18.0 $vdd_rail

    if {$labels} {
        pin load metal2 0 [expr {$t1 - 0.185}] 0.62 [expr {$t1 + 0.185}] 1
        pin tap metal2 [expr {$width - 0.62}] [expr {$t3 - 0.25}] $width [expr {$t3 + 0.25}] 2
        pin vdd metal2 [expr {$width - 0.62}] [expr {$vdd_rail - 0.25}] $width [expr {$vdd_rail + 0.25}] 3
        pin vss metal1 8 0 12 0.62 4
    }
}

proc ring::tap_buffer {labels} {
    cellname create tap_buffer
    load tap_buffer
    box values 0 0 0 0

    set width 8.4
    set yn 2.1
    set yp 4.35
    set t1 [expr {$yn + 0.63}]
    set t2 [expr {$yn + 1.09}]
    set t3 [expr {$yn + 1.55}]
    set vdd_rail 7.05
    set height [expr {$vdd_rail + 0.6}]

    # columns: in to a, a to b, b to out_b, a to c through the gate, c to out
    # The gate's column stands 1.6 from its neighbours, for the Metal2 ties beside it.
    set columns {1.2 2.6 4.0 5.6 7.2}
    lassign $columns c1 c2 c3 c4 c5
    set inverters [list $c1 $c2 $c3 $c5]
    fet xn1 nmos 0.3 0.13 $c1 $yn top
    fet xn2 nmos 0.5 0.13 $c2 $yn top
    fet xn4 nmos 1 0.13 $c3 $yn top
    fet xn5 nmos 0.35 0.13 $c4 $yn top
    fet xn3 nmos 1 0.13 $c5 $yn top
    fet xp1 pmos 0.6 0.13 $c1 $yp bottom
    fet xp2 pmos 1 0.13 $c2 $yp bottom
    fet xp4 pmos 2 0.13 $c3 $yp bottom
    fet xp5 pmos 0.7 0.13 $c4 $yp bottom
    fet xp3 pmos 2 0.13 $c5 $yp bottom

    # rails
    tap psd psc 0 0 $width 0.62
    rect nwell [expr {$c1 - 0.715}] [expr {$yp - 0.31}] [expr {$c5 + 0.715}] $height
    tap nsd nsc [expr {$c1 - 0.405}] [expr {$vdd_rail - 0.3}] [expr {$c5 + 0.405}] [expr {$vdd_rail + 0.3}]
    rect metal1 [expr {$c1 - 0.405}] [expr {$vdd_rail - 0.35}] [expr {$c5 + 0.405}] [expr {$vdd_rail + 0.35}]
    foreach x $inverters {
        set x [expr {$x - 0.255}]
        rect metal1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] [expr {$yn - 0.07}]
        rect metal1 [expr {$x - 0.13}] [expr {$yp + 0.07}] [expr {$x + 0.13}] $vdd_rail
    }

    # gates
    foreach x $inverters {
        rect poly [expr {$x - 0.1}] [expr {$yn + 0.2}] [expr {$x + 0.1}] [expr {$yp - 0.2}]
        gate_pads $x $yn $yp
    }
    rect metal1 [expr {$c1 - 0.13}] [expr {$yn + 0.14}] [expr {$c1 + 0.13}] [expr {$t1 + 0.13}]
    rect metal1 [expr {$c2 - 0.13}] [expr {$yn + 0.14}] [expr {$c2 + 0.13}] [expr {$t2 + 0.13}]
    rect metal1 [expr {$c3 - 0.13}] [expr {$t3 - 0.13}] [expr {$c3 + 0.13}] [expr {$yp - 0.14}]
    rect metal1 [expr {$c5 - 0.13}] [expr {$yn + 0.14}] [expr {$c5 + 0.13}] [expr {$t1 + 0.13}]

    # transmission gate held on: nmos gate up to vdd, pmos gate down to vss
    set tie_n [expr {$c4 - 0.8}]
    set tie_p [expr {$c4 + 0.8}]
    set gate_n [expr {$yn + 0.22}]
    set gate_p [expr {$yp - 0.22}]
    rect metal1 [expr {$tie_n - 0.18}] [expr {$yn + 0.14}] [expr {$c4 + 0.3}] [expr {$yn + 0.3}]
    rect metal1 [expr {$c4 - 0.3}] [expr {$yp - 0.3}] [expr {$tie_p + 0.18}] [expr {$yp - 0.14}]
    rect metal2 [expr {$tie_n - 0.13}] $gate_n [expr {$tie_n + 0.13}] $vdd_rail
    rect metal2 [expr {$tie_p - 0.13}] 0.3 [expr {$tie_p + 0.13}] $gate_p

    # tracks: in, a, b, c
    rect metal1 0.12 [expr {$t1 - 0.13}] [expr {$c1 + 0.13}] [expr {$t1 + 0.13}]
    rect metal1 [expr {$c1 + 0.075}] [expr {$t2 - 0.13}] [expr {$c4 - 0.075}] [expr {$t2 + 0.13}]
    rect metal1 [expr {$c2 + 0.075}] [expr {$t3 - 0.13}] [expr {$c3 + 0.13}] [expr {$t3 + 0.13}]
    rect metal1 [expr {$c4 + 0.075}] [expr {$t1 - 0.13}] [expr {$c5 + 0.13}] [expr {$t1 + 0.13}]

    # drains: a, b and both sides of the gate across the gap, out_b and out down to the bottom edge
    foreach x $inverters bottom [list [expr {$yn - 0.48}] [expr {$yn - 0.48}] 0 0] {
        set x [expr {$x + 0.255}]
        rect metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$yp + 0.53}]
    }
    foreach x [list [expr {$c4 - 0.255}] [expr {$c4 + 0.255}]] {
        rect metal2 [expr {$x - 0.13}] [expr {$yn - 0.48}] [expr {$x + 0.13}] [expr {$yp + 0.53}]
    }
    rect metal2 0 [expr {$t1 - 0.25}] 0.43 [expr {$t1 + 0.25}]

    # vias
    foreach x [concat $inverters [expr {$c4 - 0.51}] $c4] {
        via [expr {$x + 0.255}] [expr {$yn - 0.3}]
        via [expr {$x + 0.255}] [expr {$yp + 0.35}]
    }
    via 0.3 $t1 h
    via [expr {$c1 + 0.255}] $t2 h
    via [expr {$c2 + 0.255}] $t3 h
    via [expr {$c4 - 0.255}] $t2 h
    via [expr {$c4 + 0.255}] $t1 h
    via $tie_n $gate_n h
    via $tie_n $vdd_rail
    via $tie_p $gate_p h
    via $tie_p 0.3

    if {$labels} {
        pin in metal2 0 [expr {$t1 - 0.25}] 0.43 [expr {$t1 + 0.25}] 1
        pin out metal2 [expr {$c5 + 0.125}] 0 [expr {$c5 + 0.385}] 0.62 2
        pin out_b metal2 [expr {$c3 + 0.125}] 0 [expr {$c3 + 0.385}] 0.62 3
        pin vdd metal1 [expr {$c2 - 0.4}] [expr {$vdd_rail - 0.35}] [expr {$c3 + 0.4}] [expr {$vdd_rail + 0.35}] 4
        pin vss metal1 [expr {$c2 - 0.4}] 0 [expr {$c3 + 0.4}] 0.62 5
    }
}

proc draw_ring_osc {labels} {
    ring::ring_osc $labels
}

proc draw_tap_buffer {labels} {
    ring::tap_buffer $labels
}

# trim array: 127 switched cap_cmim units and one dead unit in a ring of vss dummies

# unit grid and ring
set trim(pitch) 3.28
set trim(columns) 8
set trim(rows) 16
set trim(plate) 1.175
set trim(band) 0.8
set trim(switch_width) 1.5

# node TopMetal1: a strip over every column, joined by one bar between rows 7 and 8
set trim(strip) 1.64
set trim(bar_row) 7.5

# unit cell, relative to the capacitor centre
set trim(switch) {-0.745 0.1}
set trim(drain) {-1.0 0.005}
set trim(strap) {0.87 1.08}
set trim(rail) {-1.1 -0.9}
set trim(line) -0.48
set trim(line_pitch) 0.41

# bit of every unit, top row first (d: dead unit, gate on vss)
# Bit 6 fills the checkerboard. A unit beside the dummy ring loses about 0.25 fF of
# step while bit 6 is off, so each lower bit holds as many ring sides as all bits below
# it together, or one more (corners count two): 12, 6, 3, 2, 1 and 0 for bits 5 to 0.
set trim(bits) {
    "5 6 1 6 5 6 5 6"
    "6 5 6 4 6 5 6 4"
    "4 6 5 6 5 6 4 6"
    "6 5 6 5 6 4 6 4"
    "5 6 4 6 5 6 5 6"
    "6 4 6 5 6 5 6 5"
    "2 6 3 6 3 6 2 6"
    "6 5 6 0 6 5 6 3"
    "3 6 5 6 d 6 3 6"
    "6 2 6 3 6 3 6 2"
    "5 6 5 6 5 6 4 6"
    "6 5 6 5 6 4 6 5"
    "4 6 4 6 5 6 5 6"
    "6 4 6 5 6 1 6 4"
    "4 6 5 6 4 6 5 6"
    "6 5 6 5 6 3 6 5"
}

# bit lines under every column: 6, 5, 4, 3 and one of 2, 1, 0 or vss
set trim(slots) {6 5 4 3}
set trim(last_slot) {2 2 1 0 d 1 2 2}

# ring places with a bare bottom plate on both sides, for node to leave on the right
set trim(gap_rows) {7 8}

proc trim_paint {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc trim_square {layer x y size} {
    set half [expr {$size / 2.0}]
    trim_paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal1 to Metal5, islands before cuts
proc trim_stack {x y} {
    foreach metal {metal2 metal3 metal4} {
        trim_square $metal $x $y 0.4
    }
    foreach via {via1 via2 via3 via4} {
        trim_square $via $x $y 0.2
    }
}

proc trim_centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc trim_place {cell x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    select clear
}

proc trim_cell_x {column} {
    global trim
    expr {$trim(margin) + $column * $trim(pitch)}
}

proc trim_cell_y {row} {
    global trim
    expr {$trim(margin) + $row * $trim(pitch)}
}

proc trim_line_x {column slot} {
    global trim
    expr {[trim_cell_x $column] + $trim(line) + $slot * $trim(line_pitch)}
}

# one capacitor and its own switch, drain under the bottom plate
proc trim_unit_cell {} {
    global trim
    cellname create trim_unit
    load trim_unit
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim cap w 1.15 l 1.15 wmin 1.14 lmin 1.14 cap_surround 0
    trim_centre cap 0 0
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos switch w $trim(switch_width) l 0.13 nf 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0
    lassign $trim(switch) x y
    trim_centre switch $x $y

    # source to the vss rail
    set half [expr {$trim(pitch) / 2.0}]
    lassign $trim(rail) rail_bottom rail_top
    trim_paint metal1 [expr {$x + 0.125}] $rail_bottom [expr {$x + 0.385}] [expr {$y - 0.6}]
    trim_paint metal1 -$half $rail_bottom $half $rail_top

    # gate strap under all five bit lines
    lassign $trim(strap) strap_bottom strap_top
    set strap_end [expr {$trim(line) + 4 * $trim(line_pitch) + 0.145}]
    trim_paint metal1 [expr {$x - 0.215}] $strap_bottom $strap_end $strap_top

    # drain up to the bottom plate
    trim_stack {*}$trim(drain)
}

proc trim_dummy_cell {} {
    cellname create trim_dummy
    load trim_dummy
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim cap w 1.15 l 1.15 wmin 1.14 lmin 1.14 cap_surround 0
    trim_centre cap 0 0
}

proc draw_trim_array {labels} {
    global trim
    # node and dummy TopMetal1 must stay 1.64 um apart
    set trim(ring) [expr {max($trim(pitch), $trim(strip) + 1.64)}]
    set trim(margin) [expr {$trim(ring) + $trim(plate) + $trim(band) / 2.0 + 0.63}]
    trim_unit_cell
    trim_dummy_cell
    cellname create trim_array
    load trim_array

    set last_column [expr {$trim(columns) - 1}]
    set last_row [expr {$trim(rows) - 1}]
    set left [expr {[trim_cell_x 0] - $trim(ring)}]
    set right [expr {[trim_cell_x $last_column] + $trim(ring)}]
    set bottom [expr {[trim_cell_y 0] - $trim(ring)}]
    set top [expr {[trim_cell_y $last_row] + $trim(ring)}]
    set width [expr {[trim_cell_x $last_column] + $trim(margin)}]
    set height [expr {[trim_cell_y $last_row] + $trim(margin)}]
    set half [expr {$trim(pitch) / 2.0}]
    set plate $trim(plate)

    # units
    lassign $trim(strap) strap_bottom strap_top
    set strap_y [expr {($strap_bottom + $strap_top) / 2.0}]
    for {set row 0} {$row < $trim(rows)} {incr row} {
        set bits [lindex $trim(bits) [expr {$last_row - $row}]]
        for {set column 0} {$column < $trim(columns)} {incr column} {
            set x [trim_cell_x $column]
            set y [trim_cell_y $row]
            trim_place trim_unit $x $y
            set bit [lindex $bits $column]
            set slot [lsearch $trim(slots) $bit]
            if {$slot < 0} {
                set slot 4
            }
            trim_square via1 [trim_line_x $column $slot] [expr {$y + $strap_y}] 0.2
        }
    }

    # dummy ring, with bare bottom plates at the node exit
    set ring {}
    for {set column -1} {$column <= $trim(columns)} {incr column} {
        set x [expr {$column < 0 ? $left : ($column == $trim(columns) ? $right : [trim_cell_x $column])}]
        lappend ring [list $x $bottom] [list $x $top]
    }
    for {set row 0} {$row < $trim(rows)} {incr row} {
        set y [trim_cell_y $row]
        if {$row in $trim(gap_rows)} {
            foreach x [list $left $right] {
                trim_paint metal5 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $plate}] [expr {$y + $plate}]
            }
        } else {
            lappend ring [list $left $y] [list $right $y]
        }
    }
    foreach place $ring {
        trim_place trim_dummy {*}$place
    }

    # vss rails through the ring columns
    lassign $trim(rail) rail_bottom rail_top
    set band_left [expr {$left - $plate - $trim(band)}]
    set band_right [expr {$right + $plate + $trim(band)}]
    set band_bottom [expr {$bottom - $plate - $trim(band)}]
    set band_top [expr {$top + $plate + $trim(band)}]
    for {set row 0} {$row < $trim(rows)} {incr row} {
        set y [trim_cell_y $row]
        trim_paint metal1 $band_left [expr {$y + $rail_bottom}] [expr {[trim_cell_x 0] - $half}] [expr {$y + $rail_top}]
        trim_paint metal1 [expr {[trim_cell_x $last_column] + $half}] [expr {$y + $rail_bottom}] $band_right [expr {$y + $rail_top}]
    }

    # vss band: Metal1 with a substrate tap under Metal5 that holds the dummy plates
    set edges [list \
        [list $band_left $band_bottom $band_right [expr {$band_bottom + $trim(band)}]] \
        [list $band_left [expr {$band_top - $trim(band)}] $band_right $band_top] \
        [list $band_left $band_bottom [expr {$band_left + $trim(band)}] $band_top] \
        [list [expr {$band_right - $trim(band)}] $band_bottom $band_right $band_top]]
    foreach edge $edges {
        lassign $edge x1 y1 x2 y2
        trim_paint metal1 $x1 $y1 $x2 $y2
        trim_paint metal5 $x1 $y1 $x2 $y2
        set inset [expr {$trim(band) / 2.0 - 0.18}]
        trim_paint psubdiff [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        set inset [expr {$trim(band) / 2.0 - 0.08}]
        trim_paint psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }

    # band stacks and TopVia1, between and on the ring places of the side columns
    set band_x [list [expr {$band_left + $trim(band) / 2.0}] [expr {$band_right - $trim(band) / 2.0}]]
    set band_y [expr {$band_top - $trim(band) / 2.0}]
    foreach x $band_x {
        for {set row 0} {$row < $trim(rows)} {incr row} {
            trim_stack $x [expr {[trim_cell_y $row] + $half}]
        }
    }
    foreach x $band_x {
        foreach y [list $bottom $top] {
            trim_square via5 $x $y 0.62
        }
        for {set row 0} {$row < $trim(rows)} {incr row} {
            set y [trim_cell_y $row]
            if {$x > $right && $row in $trim(gap_rows)} {
                continue
            }
            trim_square via5 $x $y 0.62
        }
    }
    for {set column 0} {$column < $trim(columns)} {incr column} {
        trim_square via5 [trim_cell_x $column] $band_y 0.62
        trim_square via5 [trim_cell_x $column] [expr {$band_bottom + $trim(band) / 2.0}] 0.62
    }

    # vss TopMetal1 over the dummies, open on the right for node
    set inner 0.82
    set gap_low [expr {[trim_cell_y [expr {[lindex $trim(gap_rows) 0] - 1}]] + $inner}]
    set gap_high [expr {[trim_cell_y [expr {[lindex $trim(gap_rows) end] + 1}]] - $inner}]
    trim_paint metal6 0 0 $width [expr {$bottom + $inner}]
    trim_paint metal6 0 [expr {$top - $inner}] $width $height
    trim_paint metal6 0 0 [expr {$left + $inner}] $height
    trim_paint metal6 [expr {$right - $inner}] 0 $width $gap_low
    trim_paint metal6 [expr {$right - $inner}] $gap_high $width $height

    # node strips over the columns and the bar out to the right edge
    set reach [expr {$trim(strip) / 2.0}]
    for {set column 0} {$column < $trim(columns)} {incr column} {
        set x [trim_cell_x $column]
        trim_paint metal6 [expr {$x - $reach}] [expr {[trim_cell_y 0] - $reach}] \
            [expr {$x + $reach}] [expr {[trim_cell_y $last_row] + $reach}]
    }
    set exit_low [expr {[trim_cell_y $trim(bar_row)] - $reach}]
    set exit_high [expr {[trim_cell_y $trim(bar_row)] + $reach}]
    trim_paint metal6 [expr {[trim_cell_x 0] - $reach}] $exit_low $width $exit_high

    # bit lines, from above the top ring to their bus track under the bottom ring
    set track_of {}
    for {set bit 0} {$bit < 7} {incr bit} {
        dict set track_of $bit [expr {$bottom + ($bit - 3) * $trim(line_pitch)}]
    }
    set line_top [expr {$top + $half}]
    for {set column 0} {$column < $trim(columns)} {incr column} {
        set bits [concat $trim(slots) [lindex $trim(last_slot) $column]]
        for {set slot 0} {$slot < 5} {incr slot} {
            set x [trim_line_x $column $slot]
            set bit [lindex $bits $slot]
            if {$bit eq "d"} {
                # the dead unit's line goes on to the vss band
                set y [expr {$band_bottom + $trim(band) / 2.0}]
                trim_paint metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] $line_top
                trim_square via1 $x $y 0.2
                continue
            }
            set y [dict get $track_of $bit]
            trim_paint metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] $line_top
            trim_square via2 $x $y 0.2
        }
    }

    # bus tracks and the pins below them, one column band each
    set track_left [expr {[trim_cell_x 0] + [lindex $trim(drain) 0] - 0.145}]
    set track_right [expr {[trim_line_x $last_column 4] + 0.145}]
    for {set bit 0} {$bit < 7} {incr bit} {
        set y [dict get $track_of $bit]
        trim_paint metal3 $track_left [expr {$y - 0.1}] $track_right [expr {$y + 0.1}]
        set x [expr {[trim_cell_x $bit] + [lindex $trim(drain) 0]}]
        trim_paint metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$y + 0.145}]
        trim_square via2 $x $y 0.2
    }

    if {$labels} {
        box values [format %.3fum [expr {$width - $trim(strip)}]] [format %.3fum $exit_low] \
            [format %.3fum $width] [format %.3fum $exit_high]
        label node c metal6
        port make 1
        for {set bit 0} {$bit < 7} {incr bit} {
            set x [expr {[trim_cell_x $bit] + [lindex $trim(drain) 0]}]
            trim_paint metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4
            label b$bit c metal2
            port make [expr {$bit + 2}]
        }
        # vdd has no device in the array, but the check wants every port drawn
        set x [expr {[trim_cell_x $last_column] + [lindex $trim(drain) 0]}]
        trim_paint metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.8
        label vdd c metal2
        port make 9
        trim_paint metal1 $band_left [expr {$height / 2.0}] [expr {$band_left + $trim(band)}] [expr {$height / 2.0 + 0.8}]
        label vss c metal1
        port make 10
    }
}

# floorplan and wiring of the pair
# cell sizes and port landings of the cells above, in um from each cell's lower-left
# corner. They are read off the drawings, so a change there must be copied here.
set pair(array) {33.93 60.17}
set pair(node_exit) {29.265 30.905}
set pair(bit_x) {4.485 7.765 11.045 14.325 17.605 20.885 24.165}
set pair(array_band) {32.9 33.7}
set pair(ring) {19.82 41.42}
set pair(ring_load) {2.23 4.745 5.115}
set pair(ring_tap) {18.62 5.6 6.1}
set pair(ring_vdd) {16.8 13.2 13.7}
set pair(buffer) {8.4 7.65}
set pair(buffer_in) {0.43 2.48 2.98}
set pair(buffer_out) {7.325 4.125}
set pair(buffer_rails) {0.795 7.605 6.7 7.4}

# floorplan of one side, array outermost
set pair(cref) 11.13
set pair(cref_gap) 1.0
set pair(ring_gap) 3.2
set pair(buffer_gap) 2.0
set pair(centre_gap) 1.0
set pair(rail) 1.2

proc pair_paint {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pair_place {cell orientation x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    select clear
}

proc pair_label {name layer x1 y1 x2 y2} {
    pair_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# one cut of each via from bottom to top metal, pads at the metal minimum
proc pair_stack {x y bottom top} {
    set metals {metal1 metal2 metal3 metal4 metal5 metal6}
    set vias {via1 via2 via3 via4 via5}
    set pads {0.4 0.4 0.4 0.4 1.0 1.64}
    set cuts {0.2 0.2 0.2 0.2 0.62}
    for {set level $bottom} {$level <= $top} {incr level} {
        set half [expr {[lindex $pads [expr {$level - 1}]] / 2.0}]
        pair_paint [lindex $metals [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level < $top} {
            set half [expr {[lindex $cuts [expr {$level - 1}]] / 2.0}]
            pair_paint [lindex $vias [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# places of one side, sensing side as drawn, x from the array's outer edge
proc pair_floorplan {} {
    global pair
    lassign $pair(array) array_width array_height
    set pair(cref_x) [expr {$array_width + $pair(cref_gap)}]
    set pair(ring_x) [expr {$pair(cref_x) + $pair(cref) + $pair(ring_gap)}]
    set pair(buffer_x) [expr {$pair(ring_x) + [lindex $pair(ring) 0] + $pair(buffer_gap)}]
    set pair(width) [expr {$pair(buffer_x) + [lindex $pair(buffer) 0] + $pair(centre_gap)}]
    set pair(top) [expr {$array_height - 2.0 - 2 * $pair(rail)}]
    set pair(buffer_y) [expr {[lindex $pair(ring_tap) 1] - [lindex $pair(buffer_in) 1]}]
    set pair(clock_y) [expr {$pair(buffer_y) + 2 * [lindex $pair(buffer) 1]}]
    set pair(link_x) [expr {$pair(ring_x) - 1.5}]
}

proc pair_side {} {
    global pair
    cellname create ro_side
    load ro_side
    box values 0 0 0 0

    lassign $pair(array) array_width array_height
    lassign $pair(node_exit) exit_low exit_high
    lassign $pair(ring) ring_width ring_height
    lassign $pair(buffer) buffer_width buffer_height
    set ring_x $pair(ring_x)
    set buffer_x $pair(buffer_x)
    set width $pair(width)

    pair_place trim_array "" 0 0
    pair_place ring_osc "" $ring_x 0
    pair_place tap_buffer "" $buffer_x $pair(buffer_y)
    pair_place tap_buffer v $buffer_x $pair(clock_y)

    # loaded node on TopMetal1, out of the array and down to the ring's load
    lassign $pair(ring_load) load_end load_low load_high
    set load_y [expr {($load_low + $load_high) / 2.0}]
    set link $pair(link_x)
    pair_paint metal6 $array_width $exit_low [expr {$link + 0.82}] $exit_high
    pair_paint metal6 [expr {$link - 0.82}] [expr {$load_y - 0.82}] [expr {$link + 0.82}] $exit_high
    pair_stack $link $load_y 2 6
    pair_paint metal2 [expr {$link - 0.2}] $load_low [expr {$ring_x + $load_end}] $load_high

    # tap to both buffers
    lassign $pair(ring_tap) tap_x tap_low tap_high
    lassign $pair(buffer_in) in_end in_low in_high
    set tap_y [expr {($tap_low + $tap_high) / 2.0}]
    pair_paint metal2 [expr {$ring_x + $tap_x}] $tap_low [expr {$buffer_x + $in_end}] $tap_high
    set riser [expr {$ring_x + $ring_width + 0.5}]
    set clock_in [expr {$pair(clock_y) - ($in_low + $in_high) / 2.0}]
    pair_stack $riser $tap_y 2 3
    pair_stack $riser $clock_in 2 3
    pair_paint metal3 [expr {$riser - 0.1}] $tap_y [expr {$riser + 0.1}] $clock_in
    pair_paint metal2 [expr {$riser - 0.2}] [expr {$clock_in - 0.25}] [expr {$buffer_x + $in_end}] [expr {$clock_in + 0.25}]

    # ring supply up the gap to its rail
    lassign $pair(ring_vdd) vdd_x vdd_low vdd_high
    set vdd_y [expr {($vdd_low + $vdd_high) / 2.0}]
    set ring_riser [expr {$riser + 0.7}]
    set ring_rail [expr {$pair(top) + 2.0}]
    pair_paint metal2 [expr {$ring_x + $vdd_x}] $vdd_low [expr {$ring_riser + 0.2}] $vdd_high
    pair_stack $ring_riser $vdd_y 2 3
    pair_paint metal3 [expr {$ring_riser - 0.2}] $vdd_y [expr {$ring_riser + 0.2}] [expr {$ring_rail + $pair(rail)}]
    pair_stack $ring_riser [expr {$ring_rail + $pair(rail) / 2.0}] 3 4
    pair_paint metal4 [expr {$ring_riser - 0.2}] $ring_rail $width [expr {$ring_rail + $pair(rail)}]

    # buffer supply, the two rails joined and taken up to their own rail
    lassign $pair(buffer_rails) rail_left rail_right rail_low rail_high
    set joint_low [expr {$pair(buffer_y) + $rail_low}]
    set joint_high [expr {$pair(clock_y) - $rail_low}]
    pair_paint metal1 [expr {$buffer_x + $rail_left}] $joint_low [expr {$buffer_x + $rail_right}] $joint_high
    set buffer_riser [expr {$buffer_x + $buffer_width / 2.0}]
    set joint [expr {($joint_low + $joint_high) / 2.0}]
    set buffer_rail $pair(top)
    pair_stack $buffer_riser $joint 1 3
    pair_paint metal3 [expr {$buffer_riser - 0.2}] $joint [expr {$buffer_riser + 0.2}] [expr {$buffer_rail + $pair(rail)}]
    pair_stack $buffer_riser [expr {$buffer_rail + $pair(rail) / 2.0}] 3 4
    pair_paint metal4 [expr {$buffer_riser - 0.2}] $buffer_rail $width [expr {$buffer_rail + $pair(rail)}]

    # vss: a Metal1 rail under everything, up the buffer gap to both buffer rails
    set bottom [expr {-$pair(rail)}]
    pair_paint metal1 0 $bottom $width 0.5
    set strap [expr {$buffer_x - 0.6}]
    pair_paint metal1 [expr {$strap - 0.4}] $bottom $strap [expr {$pair(clock_y) - 0.1}]
    pair_paint metal1 $strap $pair(buffer_y) [expr {$buffer_x + 0.3}] [expr {$pair(buffer_y) + 0.62}]
    pair_paint metal1 $strap [expr {$pair(clock_y) - 0.62}] [expr {$buffer_x + 0.3}] $pair(clock_y)

    # bit stubs down to the block edge
    foreach x $pair(bit_x) {
        pair_paint metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] 0.4
    }
}

# c_ref in two halves either side of the node strip, bottom plates to the array's vss band
proc pair_cref {} {
    global pair
    lassign $pair(node_exit) exit_low exit_high
    set half [expr {$pair(cref) / 2.0}]
    set plate 4.765
    foreach {name centre} [list cref1 [expr {$exit_high + $plate}] cref2 [expr {$exit_low - $plate}]] {
        set x [expr {$pair(width) - $pair(cref_x) - $half}]
        box values [format %.3fum $x] [format %.3fum $centre] [format %.3fum $x] [format %.3fum $centre]
        magic::gencell sg13g2::cap_cmim $name w 9.93 l 9.93
        select cell $name
        lassign [box values] x1 y1 x2 y2
        move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$centre - ($y2 - $y1) / 2.0}]]
        select clear
        lassign $pair(array_band) band_inner band_outer
        set band [expr {$pair(width) - $band_inner}]
        pair_paint metal5 [expr {$x + $half - 0.1}] [expr {$centre - 2.0}] $band [expr {$centre + 2.0}]
    }

    # the two bottom plates meet under the strip
    pair_paint metal5 [expr {$x - $half}] [expr {$exit_low - $plate}] [expr {$x + $half}] [expr {$exit_high + $plate}]
}

proc draw_ro_pair {} {
    global pair
    draw_trim_array 0
    draw_ring_osc 0
    draw_tap_buffer 0
    pair_floorplan
    pair_side

    cellname create ro_pair
    load ro_pair
    box values 0 0 0 0
    set width $pair(width)
    pair_place ro_side "" -$width 0
    pair_place ro_side h $width 0
    pair_cref

    # ports, each side mirrored about x = 0
    lassign $pair(node_exit) exit_low exit_high
    set strip [expr {[lindex $pair(array) 0] + 2.0}]
    lassign $pair(ring_tap) tap_x tap_low tap_high
    set tap [expr {$pair(ring_x) + $tap_x + 0.6}]
    set out [lindex $pair(buffer_out) 0]
    set out_b [lindex $pair(buffer_out) 1]
    set buffer_top [expr {$pair(buffer_y) + 0.62}]
    set clock_bottom [expr {$pair(clock_y) - 0.62}]
    set bottom [expr {-$pair(rail)}]
    foreach {side sign} {s -1 r 1} {
        set ring [expr {$side eq "s" ? "sense" : "ref"}]
        set node [expr {$side eq "s" ? "electrode" : "load_r"}]
        set x [expr {$sign * ($width - $strip)}]
        pair_label $node metal6 [expr {$x - 0.82}] $exit_low [expr {$x + 0.82}] $exit_high
        set x [expr {$sign * ($width - $tap)}]
        pair_label tap_$side metal2 [expr {$x - 0.2}] $tap_low [expr {$x + 0.2}] $tap_high
        foreach {name offset y1 y2} [list $ring $out $pair(buffer_y) $buffer_top ${ring}_b $out_b $pair(buffer_y) $buffer_top \
                ${ring}_clk $out $clock_bottom $pair(clock_y)] {
            set x1 [expr {$sign * ($width - $pair(buffer_x) - $offset)}]
            set x2 [expr {$sign * ($width - $pair(buffer_x) - $offset - 0.26)}]
            pair_label $name metal2 [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
        }
        set bit 0
        foreach bit_x $pair(bit_x) {
            set x [expr {$sign * ($width - $bit_x)}]
            pair_label t$side$bit metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$bottom + 0.4}]
            incr bit
        }
    }
    set top [expr {$pair(top) + 2.0 + $pair(rail)}]
    pair_label vdd_ring metal4 -1.0 [expr {$top - $pair(rail)}] 1.0 $top
    pair_label vdd metal4 -1.0 $pair(top) 1.0 [expr {$pair(top) + $pair(rail)}]
    pair_label vss metal1 -1.0 $bottom 1.0 [expr {$bottom + 0.5}]
}

# LAYOUT_CELL=trim_array draws the array alone with its port labels, for make trim_step
if {[info exists env(LAYOUT_DIR)]} {
    set out_dir $env(LAYOUT_DIR)
} else {
    set out_dir build/layout
}
set cell ro_pair
if {[info exists env(LAYOUT_CELL)]} {
    set cell $env(LAYOUT_CELL)
}
file mkdir $out_dir
switch $cell {
    ro_pair {draw_ro_pair}
    trim_array {draw_trim_array 1}
    default {error "no drawing for $cell"}
}
gds write $out_dir/$cell.magic.gds
quit -noprompt
