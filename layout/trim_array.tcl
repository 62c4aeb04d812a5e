# trim array: 127 switched cap_cmim units and one dead unit in a ring of vss dummies
# sense_array.tcl draws the sensing array with the same procs and unit cell from a table of its own.
namespace eval trim {
    variable units_drawn 0
}

# unit grid and ring
set trim(cell) trim_array
set trim(pitch) 3.28
set trim(columns) 8
set trim(rows) 16
set trim(plate) 1.175
set trim(band) 0.8
set trim(switch_width) 1.5

# node TopMetal1: a strip over every column, joined by one bar between rows 7 and 8
set trim(strip) 1.64
set trim(bar_row) 7.5

# vss guard lines on Metal5 between the bottom plates, 0 for none
# An open plate then sees grounded metal on every side whatever the code, so its
# step no longer follows the neighbours. Wider lines load it more and shrink the step.
set trim(guard) 0.2

# unit cell, relative to the capacitor centre
set trim(switch) {-0.745 0.1}
set trim(drain) {-1.0 0.005}
set trim(strap) {0.87 1.08}
set trim(rail) {-1.1 -0.9}
set trim(line) -0.48
set trim(line_pitch) 0.41

# bit of every unit, top row first (d: dead unit, gate on vss)
# Bit 6 fills the checkerboard. Without guard lines a unit beside the dummy ring loses
# about 0.25 fF of step while bit 6 is off, so each lower bit holds as many ring sides
# as all bits below it together, or one more (corners count two): 12, 6, 3, 2, 1 and 0
# for bits 5 to 0.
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
set trim(weights) 7

# bit lines under every column: 6, 5, 4, 3 and one of 2, 1, 0 or vss
set trim(slots) {6 5 4 3}
set trim(last_slot) {2 2 1 0 d 1 2 2}

# ring places with a bare bottom plate on both sides, for node to leave on the right
set trim(gap_rows) {7 8}

# vdd pin, under this column's drain, drawn alone only
set trim(vdd_column) 7

proc trim::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc trim::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal1 to Metal5, islands before cuts
proc trim::stack {x y} {
    foreach metal {metal2 metal3 metal4} {
        square $metal $x $y 0.4
    }
    foreach via {via1 via2 via3 via4} {
        square $via $x $y 0.2
    }
}

proc trim::centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc trim::place {cell x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    select clear
}

proc trim::cell_x {spec column} {
    upvar #0 $spec array
    expr {$array(margin) + $column * $array(pitch)}
}

proc trim::cell_y {spec row} {
    upvar #0 $spec array
    expr {$array(margin) + $row * $array(pitch)}
}

proc trim::line_x {spec column slot} {
    upvar #0 $spec array
    expr {[cell_x $spec $column] + $array(line) + $slot * $array(line_pitch)}
}

proc trim::pin_x {spec column} {
    upvar #0 $spec array
    expr {[cell_x $spec $column] + [lindex $array(drain) 0]}
}

# one capacitor and its own switch, drain under the bottom plate
proc trim::unit_cell {} {
    global trim
    cellname create trim_unit
    load trim_unit
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim cap w 1.15 l 1.15 wmin 1.14 lmin 1.14 cap_surround 0
    centre cap 0 0
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos switch w $trim(switch_width) l 0.13 nf 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0
    lassign $trim(switch) x y
    centre switch $x $y

    # source to the vss rail
    set half [expr {$trim(pitch) / 2.0}]
    lassign $trim(rail) rail_bottom rail_top
    rect metal1 [expr {$x + 0.125}] $rail_bottom [expr {$x + 0.385}] [expr {$y - 0.6}]
    rect metal1 -$half $rail_bottom $half $rail_top

    # gate strap under all five bit lines
    lassign $trim(strap) strap_bottom strap_top
    set strap_end [expr {$trim(line) + 4 * $trim(line_pitch) + 0.145}]
    rect metal1 [expr {$x - 0.215}] $strap_bottom $strap_end $strap_top

    # drain up to the bottom plate
    stack {*}$trim(drain)
}

proc trim::dummy_cell {} {
    cellname create trim_dummy
    load trim_dummy
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim cap w 1.15 l 1.15 wmin 1.14 lmin 1.14 cap_surround 0
    centre cap 0 0
}

# both arrays share the unit and dummy cells, so they are drawn once
proc trim::cells {} {
    variable units_drawn
    if {!$units_drawn} {
        unit_cell
        dummy_cell
        set units_drawn 1
    }
}

proc trim::draw {spec labels} {
    upvar #0 $spec array
    # node and dummy TopMetal1 must stay 1.64 um apart
    set array(ring) [expr {max($array(pitch), $array(strip) + 1.64)}]
    set array(margin) [expr {$array(ring) + $array(plate) + $array(band) / 2.0 + 0.63}]
    cells
    cellname create $array(cell)
    load $array(cell)

    set last_column [expr {$array(columns) - 1}]
    set last_row [expr {$array(rows) - 1}]
    set left [expr {[cell_x $spec 0] - $array(ring)}]
    set right [expr {[cell_x $spec $last_column] + $array(ring)}]
    set bottom [expr {[cell_y $spec 0] - $array(ring)}]
    set top [expr {[cell_y $spec $last_row] + $array(ring)}]
    set width [expr {[cell_x $spec $last_column] + $array(margin)}]
    set height [expr {[cell_y $spec $last_row] + $array(margin)}]
    set half [expr {$array(pitch) / 2.0}]
    set plate $array(plate)
    set last_slot [llength $array(slots)]

    # units
    lassign $array(strap) strap_bottom strap_top
    set strap_y [expr {($strap_bottom + $strap_top) / 2.0}]
    for {set row 0} {$row < $array(rows)} {incr row} {
        set bits [lindex $array(bits) [expr {$last_row - $row}]]
        for {set column 0} {$column < $array(columns)} {incr column} {
            set x [cell_x $spec $column]
            set y [cell_y $spec $row]
            place trim_unit $x $y
            set bit [lindex $bits $column]
            set slot [lsearch $array(slots) $bit]
            if {$slot < 0} {
                if {$bit ne [lindex $array(last_slot) $column]} {
                    error "$array(cell): bit $bit in column $column has no line"
                }
                set slot $last_slot
            }
            square via1 [line_x $spec $column $slot] [expr {$y + $strap_y}] 0.2
        }
    }

    # dummy ring, with bare bottom plates at the node exit
    set ring {}
    for {set column -1} {$column <= $array(columns)} {incr column} {
        set x [expr {$column < 0 ? $left : ($column == $array(columns) ? $right : [cell_x $spec $column])}]
        lappend ring [list $x $bottom] [list $x $top]
    }
    for {set row 0} {$row < $array(rows)} {incr row} {
        set y [cell_y $spec $row]
        if {$row in $array(gap_rows)} {
            foreach x [list $left $right] {
                rect metal5 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $plate}] [expr {$y + $plate}]
            }
        } else {
            lappend ring [list $left $y] [list $right $y]
        }
    }
    foreach place $ring {
        place trim_dummy {*}$place
    }

    # vss rails through the ring columns
    lassign $array(rail) rail_bottom rail_top
    set band_left [expr {$left - $plate - $array(band)}]
    set band_right [expr {$right + $plate + $array(band)}]
    set band_bottom [expr {$bottom - $plate - $array(band)}]
    set band_top [expr {$top + $plate + $array(band)}]
    for {set row 0} {$row < $array(rows)} {incr row} {
        set y [cell_y $spec $row]
        rect metal1 $band_left [expr {$y + $rail_bottom}] [expr {[cell_x $spec 0] - $half}] [expr {$y + $rail_top}]
        rect metal1 [expr {[cell_x $spec $last_column] + $half}] [expr {$y + $rail_bottom}] $band_right [expr {$y + $rail_top}]
    }

    # vss band: Metal1 with a substrate tap under Metal5 that holds the dummy plates
    set edges [list \
        [list $band_left $band_bottom $band_right [expr {$band_bottom + $array(band)}]] \
        [list $band_left [expr {$band_top - $array(band)}] $band_right $band_top] \
        [list $band_left $band_bottom [expr {$band_left + $array(band)}] $band_top] \
        [list [expr {$band_right - $array(band)}] $band_bottom $band_right $band_top]]
    foreach edge $edges {
        lassign $edge x1 y1 x2 y2
        rect metal1 $x1 $y1 $x2 $y2
        rect metal5 $x1 $y1 $x2 $y2
        set inset [expr {$array(band) / 2.0 - 0.18}]
        rect psubdiff [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        set inset [expr {$array(band) / 2.0 - 0.08}]
        rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }

    # guard lines across the whole ring, ends on the band
    if {$array(guard) > 0} {
        set reach [expr {$array(guard) / 2.0}]
        for {set column -1} {$column < $array(columns)} {incr column} {
            set x [expr {[cell_x $spec $column] + $half}]
            rect metal5 [expr {$x - $reach}] $band_bottom [expr {$x + $reach}] $band_top
        }
        for {set row -1} {$row < $array(rows)} {incr row} {
            set y [expr {[cell_y $spec $row] + $half}]
            rect metal5 $band_left [expr {$y - $reach}] $band_right [expr {$y + $reach}]
        }
    }

    # band stacks and TopVia1, between and on the ring places of the side columns
    set band_x [list [expr {$band_left + $array(band) / 2.0}] [expr {$band_right - $array(band) / 2.0}]]
    set band_y [expr {$band_top - $array(band) / 2.0}]
    foreach x $band_x {
        for {set row 0} {$row < $array(rows)} {incr row} {
            stack $x [expr {[cell_y $spec $row] + $half}]
        }
    }
    foreach x $band_x {
        foreach y [list $bottom $top] {
            square via5 $x $y 0.62
        }
        for {set row 0} {$row < $array(rows)} {incr row} {
            set y [cell_y $spec $row]
            if {$x > $right && $row in $array(gap_rows)} {
                continue
            }
            square via5 $x $y 0.62
        }
    }
    for {set column 0} {$column < $array(columns)} {incr column} {
        square via5 [cell_x $spec $column] $band_y 0.62
        square via5 [cell_x $spec $column] [expr {$band_bottom + $array(band) / 2.0}] 0.62
    }

    # vss TopMetal1 over the dummies, open on the right for node
    set inner 0.82
    set gap_low [expr {[cell_y $spec [expr {[lindex $array(gap_rows) 0] - 1}]] + $inner}]
    set gap_high [expr {[cell_y $spec [expr {[lindex $array(gap_rows) end] + 1}]] - $inner}]
    rect metal6 0 0 $width [expr {$bottom + $inner}]
    rect metal6 0 [expr {$top - $inner}] $width $height
    rect metal6 0 0 [expr {$left + $inner}] $height
    rect metal6 [expr {$right - $inner}] 0 $width $gap_low
    rect metal6 [expr {$right - $inner}] $gap_high $width $height

    # node strips over the columns and the bar out to the right edge
    set reach [expr {$array(strip) / 2.0}]
    for {set column 0} {$column < $array(columns)} {incr column} {
        set x [cell_x $spec $column]
        rect metal6 [expr {$x - $reach}] [expr {[cell_y $spec 0] - $reach}] \
            [expr {$x + $reach}] [expr {[cell_y $spec $last_row] + $reach}]
    }
    set exit_low [expr {[cell_y $spec $array(bar_row)] - $reach}]
    set exit_high [expr {[cell_y $spec $array(bar_row)] + $reach}]
    rect metal6 [expr {[cell_x $spec 0] - $reach}] $exit_low $width $exit_high

    # bit lines, from above the top ring to their bus track under the bottom ring
    set track_of {}
    set centre [expr {($array(weights) - 1) / 2.0}]
    for {set bit 0} {$bit < $array(weights)} {incr bit} {
        dict set track_of $bit [expr {$bottom + ($bit - $centre) * $array(line_pitch)}]
    }
    set line_top [expr {$top + $half}]
    for {set column 0} {$column < $array(columns)} {incr column} {
        set bits [concat $array(slots) [lindex $array(last_slot) $column]]
        for {set slot 0} {$slot < [llength $bits]} {incr slot} {
            set x [line_x $spec $column $slot]
            set bit [lindex $bits $slot]
            if {$bit eq "d"} {
                # the dead unit's line goes on to the vss band
                set y [expr {$band_bottom + $array(band) / 2.0}]
                rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] $line_top
                square via1 $x $y 0.2
                continue
            }
            set y [dict get $track_of $bit]
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] $line_top
            square via2 $x $y 0.2
        }
    }

    # bus tracks and the pins below them, one column band each
    set track_left [expr {[pin_x $spec 0] - 0.145}]
    set track_right [expr {max([line_x $spec $last_column 4], [pin_x $spec [expr {$array(weights) - 1}]]) + 0.145}]
    for {set bit 0} {$bit < $array(weights)} {incr bit} {
        set y [dict get $track_of $bit]
        rect metal3 $track_left [expr {$y - 0.1}] $track_right [expr {$y + 0.1}]
        set x [pin_x $spec $bit]
        rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$y + 0.145}]
        square via2 $x $y 0.2
    }

    if {$labels} {
        box values [format %.3fum [expr {$width - $array(strip)}]] [format %.3fum $exit_low] \
            [format %.3fum $width] [format %.3fum $exit_high]
        label node c metal6
        port make 1
        for {set bit 0} {$bit < $array(weights)} {incr bit} {
            set x [pin_x $spec $bit]
            rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4
            label b$bit c metal2
            port make [expr {$bit + 2}]
        }
        # vdd has no device in the array, but the check wants every port drawn
        set x [pin_x $spec $array(vdd_column)]
        rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.8
        label vdd c metal2
        port make [expr {$array(weights) + 2}]
        rect metal1 $band_left [expr {$height / 2.0}] [expr {$band_left + $array(band)}] [expr {$height / 2.0 + 0.8}]
        label vss c metal1
        port make [expr {$array(weights) + 3}]
    }
}

proc draw_trim_array {labels} {
    trim::draw trim $labels
}
