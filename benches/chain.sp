dhacf chain at one reference trim code, supply clean or with square ripple
.include header.spice
.include netlist.spice
.param electrode=330f stop=4u step=100p ripple=0 ripple_hz=20meg
.param ts0=0 ts1=0 ts2=0 ts3=0 ts4=1
.param tr0=0 tr1=0 tr2=0 tr3=0 tr4=0 tr5=0 tr6=1

* bench supply, ripple peak to peak
vsupply supply 0 pulse({vdd-ripple/2} {vdd+ripple/2} 0 1n 1n {0.5/ripple_hz-1n} {1/ripple_hz})
rsupply supply vdd 1
cbench vdd 0 100p
vground vss 0 0

.include macro.spice

.ic v(electrode)=0 v(xdut.xpair.load_r)=0

* With the default tolerances the chain stops on a timestep too small at vdd,
* at a point that moves with the step limit and the run length.
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 klu
.tran {step} {stop} 0 {step}

.control
save beat ref_clk sense_clk vsupply#branch
run
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(beat) v(ref_clk) v(sense_clk) vsupply#branch
.endc
.end
