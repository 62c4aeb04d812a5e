# tap buffer, drawn with the ring's helpers from ring_osc.tcl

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

proc draw_tap_buffer {labels} {
    ring::tap_buffer $labels
}
