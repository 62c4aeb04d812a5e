* stand-in for the reference's loop, known loop gain
* gm * 10 * (1meg | 10meg) at dc, a pole at the gate and one at 1k with cfilter

.subckt ring_ref_amp a b gate nb pd_b vdd vss
g1 vss gate a b 100u
rout gate vss 1meg
cout gate vss 1p
ro1 o1 vss 1meg
.ends ring_ref_amp

.subckt ring_ref_core gate a b nb vref vdd vss
rgate gate vss 10meg
cgate gate vss 1p
ea x vss vss gate 10
rfilter x a 1k
cfilter a vss 1.989p
vb b vss 0
rnb nb vss 1meg
vreference vref vss 0.75
.ends ring_ref_core

.subckt ring_ref_start gate vref pd_b vdd vss
rstart gate vss 1e15
.ends ring_ref_start
