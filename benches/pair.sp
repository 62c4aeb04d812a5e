dhacf ring frequencies at one reference trim code
.include header.spice
.include netlist.spice
.param electrode=330f stop=140n step=50p
.param ts0=0 ts1=0 ts2=0 ts3=0 ts4=1
.param tr0=0 tr1=0 tr2=0 tr3=0 tr4=0 tr5=0 tr6=1

* bench supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
cbench vdd 0 100p
vground vss 0 0

.include macro.spice

* kick both rings off the metastable point
.ic v(electrode)=0 v(xdut.xpair.load_r)=0

.options method=gear reltol=1e-4 klu
.tran {step} {stop} 0 {step}

.control
save ref_clk sense_clk electrode xdut.xpair.load_r
run
set wr_singlescale
set wr_vecnames
wrdata pair.dat v(ref_clk) v(sense_clk)
wrdata nodes.dat v(electrode) v(xdut.xpair.load_r)
.endc
.end
