* dhacf with its electrode, static trim pins and counter inputs

* electrode, off chip
celectrode electrode 0 {electrode}

* static trim pins, 1 kohm to the rail that each bit selects
rts0_high ts0 vdd {ts0 ? 1k : 1e15}
rts0_low ts0 vss {ts0 ? 1e15 : 1k}
rts1_high ts1 vdd {ts1 ? 1k : 1e15}
rts1_low ts1 vss {ts1 ? 1e15 : 1k}
rts2_high ts2 vdd {ts2 ? 1k : 1e15}
rts2_low ts2 vss {ts2 ? 1e15 : 1k}
rts3_high ts3 vdd {ts3 ? 1k : 1e15}
rts3_low ts3 vss {ts3 ? 1e15 : 1k}
rts4_high ts4 vdd {ts4 ? 1k : 1e15}
rts4_low ts4 vss {ts4 ? 1e15 : 1k}
rtr0_high tr0 vdd {tr0 ? 1k : 1e15}
rtr0_low tr0 vss {tr0 ? 1e15 : 1k}
rtr1_high tr1 vdd {tr1 ? 1k : 1e15}
rtr1_low tr1 vss {tr1 ? 1e15 : 1k}
rtr2_high tr2 vdd {tr2 ? 1k : 1e15}
rtr2_low tr2 vss {tr2 ? 1e15 : 1k}
rtr3_high tr3 vdd {tr3 ? 1k : 1e15}
rtr3_low tr3 vss {tr3 ? 1e15 : 1k}
rtr4_high tr4 vdd {tr4 ? 1k : 1e15}
rtr4_low tr4 vss {tr4 ? 1e15 : 1k}
rtr5_high tr5 vdd {tr5 ? 1k : 1e15}
rtr5_low tr5 vss {tr5 ? 1e15 : 1k}
rtr6_high tr6 vdd {tr6 ? 1k : 1e15}
rtr6_low tr6 vss {tr6 ? 1e15 : 1k}

xdut electrode ts0 ts1 ts2 ts3 ts4 tr0 tr1 tr2 tr3 tr4 tr5 tr6
+ beat ref_clk sense_clk vdd vss dhacf

* counter input stages and their wiring
xload_n_beat load_beat beat vss vss sg13_lv_nmos w=0.42u l=0.13u
xload_p_beat load_beat beat vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xwire_beat beat vss cparasitic c=10f
xload_n_ref_clk load_ref_clk ref_clk vss vss sg13_lv_nmos w=0.42u l=0.13u
xload_p_ref_clk load_ref_clk ref_clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xwire_ref_clk ref_clk vss cparasitic c=10f
xload_n_sense_clk load_sense_clk sense_clk vss vss sg13_lv_nmos w=0.42u l=0.13u
xload_p_sense_clk load_sense_clk sense_clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xwire_sense_clk sense_clk vss cparasitic c=10f
