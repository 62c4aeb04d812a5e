.subckt trim_array node b0 b1 b2 b3 b4 b5 b6 vdd vss

* bit 0, one unit
xunit0_0 node plate0 cap_cmim w=1.15u l=1.15u $ smallest legal plate, about 2.2 ff
xswitch0 plate0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u $ unit switch per unit cap, each with the junction of an unshared drain, as with one switch a unit
xtop0 node vss cparasitic c=0.24f $ top plate to substrate, per unit 0.24 ff
xfringe0 node plate0 cparasitic c=0.14f $ top metal over the bottom plate, per unit 0.14 ff
xbottom0 plate0 vss cparasitic c=0.50f $ bottom plate and its route to the switch, per unit 0.5 ff

* bit 1, 2 units
xunit1_0 node plate1 cap_cmim w=1.15u l=1.15u
xunit1_1 node plate1 cap_cmim w=1.15u l=1.15u
xswitch1 plate1 b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p pd=5.36u as=0.68p ps=5.36u
xtop1 node vss cparasitic c=0.48f
xfringe1 node plate1 cparasitic c=0.28f
xbottom1 plate1 vss cparasitic c=1.00f

* bit 2, 4 units
xunit2_0 node plate2 cap_cmim w=1.15u l=1.15u
xunit2_1 node plate2 cap_cmim w=1.15u l=1.15u
xunit2_2 node plate2 cap_cmim w=1.15u l=1.15u
xunit2_3 node plate2 cap_cmim w=1.15u l=1.15u
xswitch2 plate2 b2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=1.36p pd=10.72u as=1.36p ps=10.72u
xtop2 node vss cparasitic c=0.96f
xfringe2 node plate2 cparasitic c=0.56f
xbottom2 plate2 vss cparasitic c=2.00f

* bit 3, 8 units
xunit3_0 node plate3 cap_cmim w=1.15u l=1.15u
xunit3_1 node plate3 cap_cmim w=1.15u l=1.15u
xunit3_2 node plate3 cap_cmim w=1.15u l=1.15u
xunit3_3 node plate3 cap_cmim w=1.15u l=1.15u
xunit3_4 node plate3 cap_cmim w=1.15u l=1.15u
xunit3_5 node plate3 cap_cmim w=1.15u l=1.15u
xunit3_6 node plate3 cap_cmim w=1.15u l=1.15u
xunit3_7 node plate3 cap_cmim w=1.15u l=1.15u
xswitch3 plate3 b3 vss vss sg13_lv_nmos w=8u l=0.13u ng=8 ad=2.72p pd=21.44u as=2.72p ps=21.44u
xtop3 node vss cparasitic c=1.92f
xfringe3 node plate3 cparasitic c=1.12f
xbottom3 plate3 vss cparasitic c=4.00f

* bit 4, 16 units
xunit4_0 node plate4 cap_cmim w=1.15u l=1.15u
xunit4_1 node plate4 cap_cmim w=1.15u l=1.15u
xunit4_2 node plate4 cap_cmim w=1.15u l=1.15u
xunit4_3 node plate4 cap_cmim w=1.15u l=1.15u
xunit4_4 node plate4 cap_cmim w=1.15u l=1.15u
xunit4_5 node plate4 cap_cmim w=1.15u l=1.15u
xunit4_6 node plate4 cap_cmim w=1.15u l=1.15u
xunit4_7 node plate4 cap_cmim w=1.15u l=1.15u
xunit4_8 node plate4 cap_cmim w=1.15u l=1.15u
xunit4_9 node plate4 cap_cmim w=1.15u l=1.15u
xunit4_10 node plate4 cap_cmim w=1.15u l=1.15u
xunit4_11 node plate4 cap_cmim w=1.15u l=1.15u
xunit4_12 node plate4 cap_cmim w=1.15u l=1.15u
xunit4_13 node plate4 cap_cmim w=1.15u l=1.15u
xunit4_14 node plate4 cap_cmim w=1.15u l=1.15u
xunit4_15 node plate4 cap_cmim w=1.15u l=1.15u
xswitch4 plate4 b4 vss vss sg13_lv_nmos w=16u l=0.13u ng=16 ad=5.44p pd=42.88u as=5.44p ps=42.88u
xtop4 node vss cparasitic c=3.84f
xfringe4 node plate4 cparasitic c=2.24f
xbottom4 plate4 vss cparasitic c=8.00f

* bit 5, 32 units
xunit5_0 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_1 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_2 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_3 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_4 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_5 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_6 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_7 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_8 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_9 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_10 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_11 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_12 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_13 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_14 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_15 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_16 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_17 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_18 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_19 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_20 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_21 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_22 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_23 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_24 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_25 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_26 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_27 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_28 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_29 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_30 node plate5 cap_cmim w=1.15u l=1.15u
xunit5_31 node plate5 cap_cmim w=1.15u l=1.15u
xswitch5 plate5 b5 vss vss sg13_lv_nmos w=32u l=0.13u ng=32 ad=10.88p pd=85.76u as=10.88p ps=85.76u
xtop5 node vss cparasitic c=7.68f
xfringe5 node plate5 cparasitic c=4.48f
xbottom5 plate5 vss cparasitic c=16.00f

* bit 6, 64 units
xunit6_0 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_1 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_2 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_3 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_4 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_5 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_6 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_7 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_8 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_9 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_10 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_11 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_12 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_13 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_14 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_15 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_16 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_17 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_18 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_19 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_20 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_21 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_22 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_23 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_24 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_25 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_26 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_27 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_28 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_29 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_30 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_31 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_32 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_33 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_34 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_35 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_36 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_37 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_38 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_39 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_40 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_41 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_42 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_43 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_44 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_45 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_46 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_47 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_48 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_49 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_50 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_51 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_52 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_53 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_54 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_55 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_56 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_57 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_58 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_59 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_60 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_61 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_62 node plate6 cap_cmim w=1.15u l=1.15u
xunit6_63 node plate6 cap_cmim w=1.15u l=1.15u
xswitch6 plate6 b6 vss vss sg13_lv_nmos w=64u l=0.13u ng=64 ad=21.76p pd=171.52u as=21.76p ps=171.52u
xtop6 node vss cparasitic c=15.36f
xfringe6 node plate6 cparasitic c=8.96f
xbottom6 plate6 vss cparasitic c=32.00f
.ends trim_array
