* sense_array: five binary-weighted bits of the trim array's unit cells, top plates on node
* held at 10000 in the pair. it is drawn without the trim array's fence, which would cut
* its span below the 40 ff that covers 6% of the electrode either way.
.subckt sense_array node b0 b1 b2 b3 b4 vdd vss

* bit 0, 1 unit
xbit0_0 node b0 vss trim_unit

* bit 1, 2 units
xbit1_0 node b1 vss trim_unit
xbit1_1 node b1 vss trim_unit

* bit 2, 4 units
xbit2_0 node b2 vss trim_unit
xbit2_1 node b2 vss trim_unit
xbit2_2 node b2 vss trim_unit
xbit2_3 node b2 vss trim_unit

* bit 3, 8 units
xbit3_0 node b3 vss trim_unit
xbit3_1 node b3 vss trim_unit
xbit3_2 node b3 vss trim_unit
xbit3_3 node b3 vss trim_unit
xbit3_4 node b3 vss trim_unit
xbit3_5 node b3 vss trim_unit
xbit3_6 node b3 vss trim_unit
xbit3_7 node b3 vss trim_unit

* bit 4, 16 units
xbit4_0 node b4 vss trim_unit
xbit4_1 node b4 vss trim_unit
xbit4_2 node b4 vss trim_unit
xbit4_3 node b4 vss trim_unit
xbit4_4 node b4 vss trim_unit
xbit4_5 node b4 vss trim_unit
xbit4_6 node b4 vss trim_unit
xbit4_7 node b4 vss trim_unit
xbit4_8 node b4 vss trim_unit
xbit4_9 node b4 vss trim_unit
xbit4_10 node b4 vss trim_unit
xbit4_11 node b4 vss trim_unit
xbit4_12 node b4 vss trim_unit
xbit4_13 node b4 vss trim_unit
xbit4_14 node b4 vss trim_unit
xbit4_15 node b4 vss trim_unit

* the 32nd place of the grid, always off
xdead node vss vss trim_unit
.ends sense_array
