# ring oscillator and the helpers that the tap buffer shares
# Every cell is drawn in um from its lower-left corner, and generators are the kit's.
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

# contact column of a finger, from its gate centre
proc ring::contact {l} {
    expr {$l / 2.0 + 0.19}
}

proc ring::ring_osc {labels} {
    cellname create ring_osc
    load ring_osc
    box values 0 0 0 0

    set width 24.76
    set height 42.62
    set yn 5.5
    set yp 7.75
    set t1 [expr {$yn + 0.63}]
    set t2 [expr {$yn + 1.09}]
    set t3 [expr {$yn + 1.55}]
    set vdd_rail [expr {$yp + 11.4}]

    # columns: dummies, stage 1, dummies, stage 2, stage 3
    set ca 4.865
    set cb 7.455
    set cc 9.525
    set cd 12.89
    set ce 18.07
    set cf 21.38
    set cg 22.755

    # devices
    fet dn1 nmos 1.06 1.41 $ca $yn bottom
    fet xn1 nmos 1.06 1.41 $cb $yn top
    fet xn2 nmos 2.9 0.26 $cc $yn top
    fet xn3 nmos 1.5 2 $cd $yn top
    fet dn2 nmos 1.5 2 $ce $yn bottom
    fet xn4 nmos 3 0.26 $cf $yn top
    fet xn5 nmos 2 0.13 $cg $yn top
    fet dp1 pmos 2.12 1.41 $ca $yp top
    fet xp1 pmos 2.12 1.41 $cb $yp bottom
    fet xp2 pmos 5.8 0.26 $cc $yp bottom
    fet xp3 pmos 4.5 1 $cd $yp bottom
    fet dp2 pmos 4.5 1 $ce $yp top
    fet xp4 pmos 6 0.26 $cf $yp bottom
    fet xp5 pmos 4 0.13 $cg $yp bottom
    set k1 [contact 1.41]
    set k2 [contact 0.26]
    set k3n [contact 2]
    set k3p [contact 1]

    # resistor, load end level with the load track
    set xr 1.8
    set rw 0.72
    set yr [expr {$t1 + 17.54}]
    box values [um [expr {$xr - 0.2 - $rw / 2.0}]] [um [expr {$yr - 17.91}]] \
        [um [expr {$xr - 0.2 - $rw / 2.0}]] [um [expr {$yr - 17.91}]]
    magic::gencell sg13g2::rppd xr1 w $rw l 34.6 bar 0 guard 0
    set r_top [expr {$yr + 17.54}]

    # substrate ring and n-well tap rail
    set well_right [expr {$cg + 0.715}]
    set tap_right [expr {$cg + 0.405}]
    tap psd psc 0 0 $width 0.62
    tap psd psc 0 [expr {$height - 0.62}] $width $height
    tap psd psc 0 0 0.62 $height
    tap psd psc [expr {$width - 0.62}] 0 $width $height
    rect nwell 3.5 [expr {$yp - 0.31}] $well_right [expr {$vdd_rail + 0.6}]
    tap nsd nsc 3.81 [expr {$vdd_rail - 0.3}] $tap_right [expr {$vdd_rail + 0.3}]
    rect metal1 3.81 [expr {$vdd_rail - 0.35}] $tap_right [expr {$vdd_rail + 0.35}]

    # dummies and sources to their rails
    set dummy_n [list $ca [expr {$k1 + 0.13}] $ce [expr {$k3n + 0.13}]]
    set dummy_p [list $ca [expr {$k1 + 0.13}] $ce [expr {$k3p + 0.13}]]
    foreach {x reach} $dummy_n {
        rect metal1 [expr {$x - $reach}] 0.5 [expr {$x + $reach}] [expr {$yn - 0.07}]
    }
    foreach {x reach} $dummy_p {
        rect metal1 [expr {$x - $reach}] [expr {$yp + 0.07}] [expr {$x + $reach}] $vdd_rail
    }
    foreach {x} [list [expr {$cb - $k1}] [expr {$cf - 0.32}] [expr {$cg - 0.255}]] {
        rect metal1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] [expr {$yn - 0.07}]
        rect metal1 [expr {$x - 0.13}] [expr {$yp + 0.07}] [expr {$x + 0.13}] $vdd_rail
    }

    # gates: poly across the gap, metal1 stubs to the tracks
    foreach {x half} [list $cb 0.705 $cc 0.13 $cd 0.5 $cf 0.13 $cg 0.065] {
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
    rect metal1 [expr {$cc + 0.14}] [expr {$t3 - 0.13}] [expr {$width - 0.89}] [expr {$t3 + 0.13}]

    # n1 and p1: bridge the neighbours, go round the tap drain to xn3 and xp3
    set n1_route [expr {$yn - 4.52}]
    set p1_route [expr {$yp + 8.45}]
    set left [expr {$cc - $k2 - 0.13}]
    set right [expr {$cc - $k2 + 0.13}]
    rect metal1 [expr {$cb + $k1 - 0.13}] [expr {$yn - 0.6}] $right [expr {$yn - 0.2}]
    rect metal1 $left $n1_route $right [expr {$yn - 0.07}]
    rect metal1 $left $n1_route [expr {$cd + $k3n + 0.13}] [expr {$n1_route + 0.26}]
    rect metal1 [expr {$cd + $k3n - 0.13}] $n1_route [expr {$cd + $k3n + 0.13}] [expr {$yn - 1.4}]
    rect metal1 [expr {$cb + $k1 - 0.13}] [expr {$yp + 0.4}] $right [expr {$yp + 1.0}]
    rect metal1 $left [expr {$yp + 5.7}] $right [expr {$p1_route + 0.26}]
    rect metal1 $left $p1_route [expr {$cd - $k3p + 0.13}] [expr {$p1_route + 0.26}]
    rect metal1 [expr {$cd - $k3p - 0.13}] [expr {$yp + 4.4}] [expr {$cd - $k3p + 0.13}] [expr {$p1_route + 0.26}]

    # drains across the gap on Metal2: tap, s2, s3
    set drains [list [expr {$cc + $k2}] [expr {$cf + 0.32}] [expr {$cg + 0.255}]]
    foreach {x} $drains {
        rect metal2 [expr {$x - 0.13}] [expr {$yn - 0.53}] [expr {$x + 0.13}] [expr {$yp + 0.53}]
    }

    # xn3 drain up to vdd, xp3 drain down to the dummy nmos
    set vdd_drain [expr {$cd - $k3n}]
    rect metal2 [expr {$vdd_drain - 0.13}] [expr {$yn - 0.53}] [expr {$vdd_drain + 0.13}] [expr {$vdd_rail + 0.18}]
    set vss_drain [expr {$cd + $k3p}]
    rect metal2 [expr {$vss_drain - 0.13}] [expr {$yn - 0.48}] [expr {$vss_drain + 0.13}] [expr {$yp + 0.53}]
    rect metal2 [expr {$vss_drain - 0.13}] [expr {$yn - 0.48}] [expr {$ce + 0.13}] [expr {$yn - 0.22}]

    # s3 up beside the resistor to its far end
    rect metal2 2.75 [expr {$t2 - 0.18}] 3.01 [expr {$r_top + 0.185}]
    rect metal2 [expr {$xr - 0.43}] [expr {$r_top - 0.185}] 3.01 [expr {$r_top + 0.185}]

    # landings: load on the left edge, tap and vdd on the right edge
    rect metal2 0 [expr {$t1 - 0.185}] [expr {$xr + 0.43}] [expr {$t1 + 0.185}]
    rect metal2 [expr {$width - 1.2}] [expr {$t3 - 0.25}] $width [expr {$t3 + 0.25}]
    rect metal2 [expr {$width - 3.02}] [expr {$vdd_rail - 0.25}] $width [expr {$vdd_rail + 0.25}]

    # vias
    foreach {x} $drains {
        via $x [expr {$yn - 0.35}]
        via $x [expr {$yp + 0.35}]
    }
    via $vdd_drain [expr {$yn - 0.35}]
    via $vss_drain [expr {$yp + 0.35}]
    via [lindex $drains 0] $t3 h
    via [lindex $drains 1] $t1 h
    via [lindex $drains 2] $t2 h
    via 2.88 $t2 h
    via [expr {$width - 1.07}] $t3 h
    via $ce [expr {$yn - 0.35}]
    via $vdd_drain $vdd_rail
    via [expr {$width - 2.62}] $vdd_rail
    via [expr {$width - 1.82}] $vdd_rail

    if {$labels} {
        pin load metal2 0 [expr {$t1 - 0.185}] 0.62 [expr {$t1 + 0.185}] 1
        pin tap metal2 [expr {$width - 0.62}] [expr {$t3 - 0.25}] $width [expr {$t3 + 0.25}] 2
        pin vdd metal2 [expr {$width - 0.62}] [expr {$vdd_rail - 0.25}] $width [expr {$vdd_rail + 0.25}] 3
        pin vss metal1 8 0 12 0.62 4
    }
}

proc draw_ring_osc {labels} {
    ring::ring_osc $labels
}
