dhacf start-up from a 1 us supply ramp
.include header.spice
.include netlist.spice
.param electrode=330f stop=2.2u step=100p
.param ts0=0 ts1=0 ts2=0 ts3=0 ts4=1
.param tr0=0 tr1=0 tr2=0 tr3=0 tr4=0 tr5=0 tr6=1

* supply ramp through the bench source impedance, no initial conditions
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
cbench vdd 0 100p
vground vss 0 0

.include macro.spice

.options method=gear reltol=1e-4 klu
.tran {step} {stop} 0 {step}

* the bench finds when each tap swings rail to rail
.control
save v(xdut.xpair.tap_s) v(xdut.xpair.tap_r)
run
set wr_singlescale
set wr_vecnames
wrdata start.dat v(xdut.xpair.tap_s) v(xdut.xpair.tap_r)
.endc
.end
