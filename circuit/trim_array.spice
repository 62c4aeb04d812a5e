* trim_array: seven binary-weighted bits of unit cells, top plates on node
* the drawn array fences every bottom plate with vss metal5, so an open unit's residue
* is mostly linear wiring and no longer depends on its neighbours' codes. steps are
* 0.89 to 1.07 ff extracted at typical, against 1.13 to 1.65 in the unfenced sense_array.

* one unit cell
* the switch drain is never shared, so the open-switch residue of a bit scales with its weight
.subckt trim_unit node gate vss
xcap node plate cap_cmim w=1.15u l=1.15u       $ smallest legal plate
xswitch plate gate vss vss sg13_lv_nmos w=1.5u l=0.13u $ drain and plate wiring set the open residue
.ends trim_unit

.subckt trim_array node b0 b1 b2 b3 b4 b5 b6 vdd vss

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

* bit 5, 32 units
xbit5_0 node b5 vss trim_unit
xbit5_1 node b5 vss trim_unit
xbit5_2 node b5 vss trim_unit
xbit5_3 node b5 vss trim_unit
xbit5_4 node b5 vss trim_unit
xbit5_5 node b5 vss trim_unit
xbit5_6 node b5 vss trim_unit
xbit5_7 node b5 vss trim_unit
xbit5_8 node b5 vss trim_unit
xbit5_9 node b5 vss trim_unit
xbit5_10 node b5 vss trim_unit
xbit5_11 node b5 vss trim_unit
xbit5_12 node b5 vss trim_unit
xbit5_13 node b5 vss trim_unit
xbit5_14 node b5 vss trim_unit
xbit5_15 node b5 vss trim_unit
xbit5_16 node b5 vss trim_unit
xbit5_17 node b5 vss trim_unit
xbit5_18 node b5 vss trim_unit
xbit5_19 node b5 vss trim_unit
xbit5_20 node b5 vss trim_unit
xbit5_21 node b5 vss trim_unit
xbit5_22 node b5 vss trim_unit
xbit5_23 node b5 vss trim_unit
xbit5_24 node b5 vss trim_unit
xbit5_25 node b5 vss trim_unit
xbit5_26 node b5 vss trim_unit
xbit5_27 node b5 vss trim_unit
xbit5_28 node b5 vss trim_unit
xbit5_29 node b5 vss trim_unit
xbit5_30 node b5 vss trim_unit
xbit5_31 node b5 vss trim_unit

* bit 6, 64 units
xbit6_0 node b6 vss trim_unit
xbit6_1 node b6 vss trim_unit
xbit6_2 node b6 vss trim_unit
xbit6_3 node b6 vss trim_unit
xbit6_4 node b6 vss trim_unit
xbit6_5 node b6 vss trim_unit
xbit6_6 node b6 vss trim_unit
xbit6_7 node b6 vss trim_unit
xbit6_8 node b6 vss trim_unit
xbit6_9 node b6 vss trim_unit
xbit6_10 node b6 vss trim_unit
xbit6_11 node b6 vss trim_unit
xbit6_12 node b6 vss trim_unit
xbit6_13 node b6 vss trim_unit
xbit6_14 node b6 vss trim_unit
xbit6_15 node b6 vss trim_unit
xbit6_16 node b6 vss trim_unit
xbit6_17 node b6 vss trim_unit
xbit6_18 node b6 vss trim_unit
xbit6_19 node b6 vss trim_unit
xbit6_20 node b6 vss trim_unit
xbit6_21 node b6 vss trim_unit
xbit6_22 node b6 vss trim_unit
xbit6_23 node b6 vss trim_unit
xbit6_24 node b6 vss trim_unit
xbit6_25 node b6 vss trim_unit
xbit6_26 node b6 vss trim_unit
xbit6_27 node b6 vss trim_unit
xbit6_28 node b6 vss trim_unit
xbit6_29 node b6 vss trim_unit
xbit6_30 node b6 vss trim_unit
xbit6_31 node b6 vss trim_unit
xbit6_32 node b6 vss trim_unit
xbit6_33 node b6 vss trim_unit
xbit6_34 node b6 vss trim_unit
xbit6_35 node b6 vss trim_unit
xbit6_36 node b6 vss trim_unit
xbit6_37 node b6 vss trim_unit
xbit6_38 node b6 vss trim_unit
xbit6_39 node b6 vss trim_unit
xbit6_40 node b6 vss trim_unit
xbit6_41 node b6 vss trim_unit
xbit6_42 node b6 vss trim_unit
xbit6_43 node b6 vss trim_unit
xbit6_44 node b6 vss trim_unit
xbit6_45 node b6 vss trim_unit
xbit6_46 node b6 vss trim_unit
xbit6_47 node b6 vss trim_unit
xbit6_48 node b6 vss trim_unit
xbit6_49 node b6 vss trim_unit
xbit6_50 node b6 vss trim_unit
xbit6_51 node b6 vss trim_unit
xbit6_52 node b6 vss trim_unit
xbit6_53 node b6 vss trim_unit
xbit6_54 node b6 vss trim_unit
xbit6_55 node b6 vss trim_unit
xbit6_56 node b6 vss trim_unit
xbit6_57 node b6 vss trim_unit
xbit6_58 node b6 vss trim_unit
xbit6_59 node b6 vss trim_unit
xbit6_60 node b6 vss trim_unit
xbit6_61 node b6 vss trim_unit
xbit6_62 node b6 vss trim_unit
xbit6_63 node b6 vss trim_unit

* the 128th place of the grid, always off
xdead node vss vss trim_unit
.ends trim_array
