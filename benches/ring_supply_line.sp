ring supply level with a resistor for the rings, from a 1 us supply ramp
.include header.spice
.include netlist.spice
.param stop=25u step=2n load=16k

* supply ramp through the bench source impedance, no initial conditions
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
cbench vdd 0 100p
vground vss 0 0

* the rings' mean current at typical, about 62 uA at 1.03 V
xreference vref vss vdd vss ring_ref
xregulator vref vss vdd_ring vdd vss ring_ldo
rrings vdd_ring vss {load}
xwire_reference vref vss cparasitic c=6f
xwire_ring vdd_ring vss cparasitic c=20f

.options method=gear reltol=1e-4 klu
.tran {step} {stop} 0 {step}

.control
save v(vdd_ring) v(vref)
run
set wr_singlescale
set wr_vecnames
wrdata ring_supply_line.dat v(vdd_ring) v(vref)
.endc
.end
