ring pair on the regulated ring supply, from a 1 us supply ramp
.include header.spice
.include netlist.spice
.param electrode=330f stop=2.4u step=100p

* supply ramp through the bench source impedance, no initial conditions
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
cbench vdd 0 100p
vground vss 0 0

* reference, regulator and the pair at mid-code
xreference vref vss vdd vss ring_ref
xregulator vref vss vdd_ring vdd vss ring_ldo
xpair electrode ts0 ts1 ts2 ts3 ts4 tr0 tr1 tr2 tr3 tr4 tr5 tr6
+ sense sense_b ref ref_b sense_clk ref_clk vdd_ring vdd vss ro_pair
celectrode electrode 0 {electrode}
rts0 ts0 vss 1k
rts1 ts1 vss 1k
rts2 ts2 vss 1k
rts3 ts3 vss 1k
rts4 ts4 vdd 1k
rtr0 tr0 vss 1k
rtr1 tr1 vss 1k
rtr2 tr2 vss 1k
rtr3 tr3 vss 1k
rtr4 tr4 vss 1k
rtr5 tr5 vss 1k
rtr6 tr6 vdd 1k

* the wires that dhacf estimates for the regulator's pins
xwire_reference vref vss cparasitic c=6f
xwire_ring vdd_ring vss cparasitic c=20f

* the mixer and the counter's clock inputs as the taps' loads
xmix sense sense_b ref ref_b mixed vdd vss tg_mixer
xwire_mixed mixed vss cparasitic c=3f
xload_n_ref_clk load_ref_clk ref_clk vss vss sg13_lv_nmos w=0.42u l=0.13u
xload_p_ref_clk load_ref_clk ref_clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xwire_ref_clk ref_clk vss cparasitic c=10f
xload_n_sense_clk load_sense_clk sense_clk vss vss sg13_lv_nmos w=0.42u l=0.13u
xload_p_sense_clk load_sense_clk sense_clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xwire_sense_clk sense_clk vss cparasitic c=10f

.options method=gear reltol=1e-4 klu
.tran {step} {stop} 0 {step}

* each tap against the ring supply, the reference and the supply current
.control
save v(xpair.tap_s) v(xpair.tap_r) v(vdd_ring) v(vref) vsupply#branch
run
set wr_singlescale
set wr_vecnames
wrdata ring_supply.dat v(xpair.tap_s) v(xpair.tap_r) v(vdd_ring) v(vref) vsupply#branch
.endc
.end
