* ring_osc: three-stage ring, schmitt first stage, resistive loaded stage
.subckt ring_osc load tap vdd vss

* stage 1, schmitt inverter
* the loaded node swings between the two trip points, so its charge time sets the period.
* the feedback gates hang on stage 3, so stages 2 and 3 add their gain to the snap.
* the input sits between the trip points all the time, so xn3 and xn1 (or xp3 and xp1)
* conduct for a whole half period. every stage-1 device sets a trip point, so its flicker
* and its threshold offset reach the period, and the offset moves with supply where trim
* cannot follow it. more area on xn2, xp2 and the feedback pair slowed the snap and made
* the loaded-stage share follow the supply, so only the weak pair grew.
xn1 n1 load vss vss sg13_lv_nmos w=1.06u l=1.41u  $ twice the area at the same w/l, the largest share of the upper trip point's flicker
xn2 tap load n1 vss sg13_lv_nmos w=2.9u l=0.26u   $ short and wide, snaps tap
xn3 vdd s3 n1 vss sg13_lv_nmos w=1.5u l=2u        $ trip points near 0.63 and 0.26 vdd at typical
xp1 p1 load vdd vdd sg13_lv_pmos w=2.12u l=1.41u  $ 2x nmos, centres the window; twice the area for the lower trip point's flicker
xp2 tap load p1 vdd sg13_lv_pmos w=5.8u l=0.26u
xp3 vss s3 p1 vdd sg13_lv_pmos w=4.5u l=1u

* stage 2
xn4 s2 tap vss vss sg13_lv_nmos w=3u l=0.26u      $ its threshold offset reaches the trip points through stage 1's gain
xp4 s2 tap vdd vdd sg13_lv_pmos w=6u l=0.26u

* stage 3 and its series resistor
* rppd rather than rhigh, for its flat temperature coefficient and 10% process spread,
* so the slow, cold ring keeps its frequency and with it the sensitivity.
xn5 s3 s2 vss vss sg13_lv_nmos w=2u l=0.13u
xp5 s3 s2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xr1 s3 load vss rppd w=0.72u l=34.6u b=0          $ 48 squares for the smaller node, f_ref near 56.5 mhz at typical; length kept for the cell height

.ends ring_osc
