ro_pair reference ring frequency, both arrays at mid-code
.include $ROOT/circuit/tg_mixer.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
cbench vdd 0 100p
vground vss 0 0

* electrode, off chip
celectrode electrode 0 330f

* trim pins at 10000 and 1000000, through 1 kohm
rts4 ts4 vdd 1k
rtr6 tr6 vdd 1k
rts0 ts0 vss 1k
rts1 ts1 vss 1k
rts2 ts2 vss 1k
rts3 ts3 vss 1k
rtr0 tr0 vss 1k
rtr1 tr1 vss 1k
rtr2 tr2 vss 1k
rtr3 tr3 vss 1k
rtr4 tr4 vss 1k
rtr5 tr5 vss 1k

xdut electrode ts0 ts1 ts2 ts3 ts4 tr0 tr1 tr2 tr3 tr4 tr5 tr6
+ sense sense_b ref ref_b sense_clk ref_clk vdd vdd vss ro_pair

* mixer gates on the four phases
xmixer sense sense_b ref ref_b mixed vdd vss tg_mixer
rfilter mixed vss 100k

* counter input stages on the clock pins
xload_n_ref load_ref ref_clk vss vss sg13_lv_nmos w=0.42u l=0.13u
xload_p_ref load_ref ref_clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xload_n_sense load_sense sense_clk vss vss sg13_lv_nmos w=0.42u l=0.13u
xload_p_sense load_sense sense_clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u

* kick both rings off the metastable point
.ic v(electrode)=0 v(xdut.load_r)=0
.options method=gear reltol=1e-4
.tran 50p 300n 0 50p

.control
save v(ref_clk) v(sense_clk) v(vdd)
run
let half = mean(v(vdd))/2
meas tran ref_first when v(ref_clk)=half rise=4
meas tran ref_last when v(ref_clk)=half rise=12
meas tran sense_first when v(sense_clk)=half rise=4
meas tran sense_last when v(sense_clk)=half rise=12
let f_ref = 8/(ref_last - ref_first)/1e6
let f_sense = 8/(sense_last - sense_first)/1e6
echo "f_ref_MHz = $&f_ref"
echo "f_sense_MHz = $&f_sense"
.endc
.end
