# sensing array: 31 trim units and one dead unit in a ring of vss dummies, on electrode
# It is drawn by the trim array's procs, so trim_array.tcl is sourced first.

# unit cell and ring as in the trim array
foreach key {pitch plate band switch_width strip switch drain strap rail line line_pitch} {
    set sense($key) $trim($key)
}
set sense(cell) sense_array
set sense(columns) 4
set sense(rows) 8
set sense(bar_row) 3.5
set sense(gap_rows) {3 4}

# no guard lines, which would take the span under 40 fF
set sense(guard) 0

# bit of every unit, top row first (d: dead unit, gate on vss)
# Bit 4 fills the checkerboard. The other places hold 12 ring sides, so bits 3 to 0
# take 6, 3, 2 and 1, each as many as all bits below it together or one more.
set sense(bits) {
    "4 2 4 3"
    "3 4 2 4"
    "4 3 4 1"
    "2 4 3 4"
    "4 3 4 3"
    "1 4 3 4"
    "4 d 4 2"
    "3 4 0 4"
}
set sense(weights) 5

# bit lines under every column: 4, 3, 2 and one of 1, 0 or vss
set sense(slots) {4 3 2}
set sense(last_slot) {1 d 0 1}

# vdd pin under the left ring, drawn alone only
set sense(vdd_column) -1

proc draw_sense_array {labels} {
    trim::draw sense $labels
}
