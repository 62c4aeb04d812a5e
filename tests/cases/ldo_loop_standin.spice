* two-pole stand-in for the ring supply, known loop gain
* dc gain gm1 r1 * gm2 (rload | 290k) * 21/29, poles at r1 c1 and the output

.subckt ldo_amp vref fb pd vdd_ring vdd vss
g1 vss n1 vref fb 1m
r1 n1 vss 1meg
c1 n1 vss 159.155p
g2 vdd vdd_ring n1 vss 1m
rbias vdd vss 1.2meg
.ends ldo_amp

.subckt ldo_divider vdd_ring tap vss
rtop vdd_ring tap 80k
rbottom tap vss 210k
.ends ldo_divider

.subckt ldo_decap vdd_ring vss
rload vdd_ring vss 10k
cload vdd_ring vss 3.183p
.ends ldo_decap

.subckt ring_ref vref pd vdd vss
eref vref vss vdd vss 0.625
rbias vdd vss 600k
.ends ring_ref
