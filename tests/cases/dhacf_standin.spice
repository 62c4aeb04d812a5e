* dhacf stand-in for the trim procedure's own tests

.subckt standin_inverter in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
xn out in vss vss sg13_lv_nmos w=0.15u l=1u ng=1
.ends

.subckt standin_ring load tap vdd vss
x1 load tap vdd vss standin_inverter
x2 tap middle vdd vss standin_inverter
x3 middle load vdd vss standin_inverter
.ends

.subckt standin_buffer in out out_b vdd vss
x1 in out_b vdd vss standin_inverter
x2 out_b out vdd vss standin_inverter
.ends

* the reference ring carries about 300 fF, and 150 fF more while tr6 is high
.subckt standin_pair electrode tr6 sense_clk ref_clk vdd vss
xsense electrode sense_tap vdd vss standin_ring
xref load_r ref_tap vdd vss standin_ring
xcref load_r vss cap_cmim w=14u l=14u
xtrim load_r plate cap_cmim w=10u l=10u
xswitch plate tr6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xbuffer_sense sense_tap sense_clk sense_b vdd vss standin_buffer
xbuffer_ref ref_tap ref_clk ref_b vdd vss standin_buffer
.ends

.subckt dhacf electrode ts0 ts1 ts2 ts3 ts4 tr0 tr1 tr2 tr3 tr4 tr5 tr6
+ beat ref_clk sense_clk vdd vss
xpair electrode tr6 sense_clk ref_clk vdd vss standin_pair
xbeat ref_clk beat vdd vss standin_inverter

* the other trim pins load a gate each
xs0 vss ts0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xs1 vss ts1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xs2 vss ts2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xs3 vss ts3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xs4 vss ts4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xr0 vss tr0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xr1 vss tr1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2 vss tr2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xr3 vss tr3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xr4 vss tr4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xr5 vss tr5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
