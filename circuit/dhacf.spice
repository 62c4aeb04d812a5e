* dhacf: capacitance-to-frequency macro, analog part
.subckt dhacf electrode ts0 ts1 ts2 ts3 ts4 tr0 tr1 tr2 tr3 tr4 tr5 tr6
+ beat ref_clk sense_clk vdd vss

* oscillator pair, ring supply joined to vdd
xpair electrode ts0 ts1 ts2 ts3 ts4 tr0 tr1 tr2 tr3 tr4 tr5 tr6
+ sense sense_b ref ref_b sense_clk ref_clk vdd vdd vss ro_pair

* beat recovery
xmix sense sense_b ref ref_b mixed vdd vss tg_mixer
xfilter mixed filtered vdd vss rc_lowpass
xsquare filtered beat vdd vss schmitt

* wire loads
xw1 mixed vss cparasitic c=3f
xw2 filtered vss cparasitic c=2f
.ends dhacf
