# ro_pair: the two rings, the trim and sensing arrays, c_ref and the tap buffers
# LAYOUT_CELL=trim_array or sense_array draws that array alone with its port labels.

# plate of each c_ref half, square, tuned after extraction within 5 to 8 um
set cref_plate 5.75

set here [file dirname [info script]]
foreach block {ring_osc tap_buffer trim_array sense_array} {
    source [file join $here $block.tcl]
}

# cell sizes and port landings of the blocks, in um from each cell's lower-left
# corner. They are read off the drawings, so a change there must be copied here.
set pair(array) {33.93 60.17}
set pair(node_exit) {29.265 30.905}
set pair(trim_bits) {4.485 7.765 11.045 14.325 17.605 20.885 24.165}
set pair(array_band) {32.9 33.7}
set pair(sense) {20.81 33.93}
set pair(sense_exit) {16.145 17.785}
set pair(sense_bits) {4.485 7.765 11.045 14.325 17.605}
set pair(sense_band) {0.23 1.03}
set pair(ring) {24.76 42.62}
set pair(ring_load) {2.23 5.945 6.315}
set pair(ring_tap) {23.56 6.8 7.3}
set pair(ring_vdd) {21.74 18.9 19.4}
set pair(buffer) {8.4 7.65}
set pair(buffer_in) {0.43 2.48 2.98}
set pair(buffer_out) {7.325 4.125}
set pair(buffer_rails) {0.795 7.605 6.7 7.4}

# floorplan of one side, array outermost
# c_ref's room holds an 8 um plate, so tuning the plate moves no other block.
set pair(cref) 9.2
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
    set pair(sense_x) [expr {$array_width - [lindex $pair(sense) 0]}]
    set pair(sense_y) [expr {[lindex $pair(node_exit) 0] - [lindex $pair(sense_exit) 0]}]
}

# ring, buffers and their wiring, the same on both sides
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

    pair_place ring_osc "" $ring_x 0
    pair_place tap_buffer "" $buffer_x $pair(buffer_y)
    pair_place tap_buffer v $buffer_x $pair(clock_y)

    # loaded node on TopMetal1, from the array's exit down to the ring's load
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
}

# c_ref in two halves either side of the node strip, bottom plates to the array's vss band
# Each plate overlaps the strip by 0.2 um, which joins its top plate to load_r.
proc pair_cref {} {
    global pair cref_plate
    lassign $pair(node_exit) exit_low exit_high
    set x [expr {$pair(width) - $pair(cref_x) - $pair(cref) / 2.0}]
    set offset [expr {$cref_plate / 2.0 - 0.2}]
    set half [expr {$cref_plate / 2.0 + 0.6}]
    lassign $pair(array_band) band_inner band_outer
    set band [expr {$pair(width) - $band_inner}]
    foreach {name centre} [list cref1 [expr {$exit_high + $offset}] cref2 [expr {$exit_low - $offset}]] {
        box values [format %.3fum $x] [format %.3fum $centre] [format %.3fum $x] [format %.3fum $centre]
        magic::gencell sg13g2::cap_cmim $name w $cref_plate l $cref_plate
        select cell $name
        lassign [box values] x1 y1 x2 y2
        move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$centre - ($y2 - $y1) / 2.0}]]
        select clear
        pair_paint metal5 [expr {$x + $half - 0.1}] [expr {$centre - 2.0}] $band [expr {$centre + 2.0}]
    }

    # the two bottom plates meet under the strip
    pair_paint metal5 [expr {$x - $half}] [expr {$exit_low - $offset}] [expr {$x + $half}] [expr {$exit_high + $offset}]
}

# trim array on the reference side, sensing array on the sensing side, exits level
proc pair_arrays {} {
    global pair
    set width $pair(width)
    set bottom [expr {-$pair(rail)}]
    pair_place trim_array h $width 0
    set x [expr {$pair(sense_x) - $width}]
    set y $pair(sense_y)
    pair_place sense_array "" $x $y

    # sensing array's vss band down to the rail
    lassign $pair(sense_band) band_left band_right
    pair_paint metal1 [expr {$x + $band_left}] $bottom [expr {$x + $band_right}] [expr {$y + $band_right}]

    # bit stubs down to the block edge
    foreach bit_x $pair(trim_bits) {
        set x [expr {$width - $bit_x}]
        pair_paint metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] 0.4
    }
    foreach bit_x $pair(sense_bits) {
        set x [expr {$pair(sense_x) + $bit_x - $width}]
        pair_paint metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$y + 0.4}]
    }
}

proc draw_ro_pair {} {
    global pair
    draw_trim_array 0
    draw_sense_array 0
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
    pair_arrays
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
    }
    set bit 0
    foreach bit_x $pair(trim_bits) {
        set x [expr {$width - $bit_x}]
        pair_label tr$bit metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$bottom + 0.4}]
        incr bit
    }
    set bit 0
    foreach bit_x $pair(sense_bits) {
        set x [expr {$pair(sense_x) + $bit_x - $width}]
        pair_label ts$bit metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$bottom + 0.4}]
        incr bit
    }
    set top [expr {$pair(top) + 2.0 + $pair(rail)}]
    pair_label vdd_ring metal4 -1.0 [expr {$top - $pair(rail)}] 1.0 $top
    pair_label vdd metal4 -1.0 $pair(top) 1.0 [expr {$pair(top) + $pair(rail)}]
    pair_label vss metal1 -1.0 $bottom 1.0 [expr {$bottom + 0.5}]
}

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
    sense_array {draw_sense_array 1}
    default {error "no drawing for $cell"}
}
gds write $out_dir/$cell.magic.gds
quit -noprompt
