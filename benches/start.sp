dhacf start-up from a 1 us supply ramp
.include $ROOT/circuit/ro_pair.spice
.include $ROOT/circuit/dhacf.spice

* supply ramp through the bench source impedance, no initial conditions
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
cbench vdd 0 100p
vground vss 0 0

* electrode and trim pins, both arrays at 1000000
celectrode electrode 0 330f
rts6 ts6 vdd 1k
rtr6 tr6 vdd 1k
rts0 ts0 vss 1k
rts1 ts1 vss 1k
rts2 ts2 vss 1k
rts3 ts3 vss 1k
rts4 ts4 vss 1k
rts5 ts5 vss 1k
rtr0 tr0 vss 1k
rtr1 tr1 vss 1k
rtr2 tr2 vss 1k
rtr3 tr3 vss 1k
rtr4 tr4 vss 1k
rtr5 tr5 vss 1k

xdut electrode ts0 ts1 ts2 ts3 ts4 ts5 ts6 tr0 tr1 tr2 tr3 tr4 tr5 tr6
+ beat ref_clk sense_clk vdd vss dhacf

* counter inputs and pad lines
cbeat beat vss 5f
cref ref_clk vss 20f
csense sense_clk vss 20f

.options method=gear reltol=1e-4
.tran 100p 2.2u 0 100p

* the post script finds when each tap swings rail to rail
.control
save v(xdut.xpair.tap_s) v(xdut.xpair.tap_r)
run
set wr_singlescale
set wr_vecnames
wrdata start.dat v(xdut.xpair.tap_s) v(xdut.xpair.tap_r)
.endc
.end
