* ring_osc: three-stage ring, schmitt first stage, resistive loaded stage
.subckt ring_osc load tap vdd vss

* stage 1, schmitt inverter
* the loaded node swings between the two trip points, so its charge time sets the period.
* the feedback gates hang on stage 3, so stages 2 and 3 add their gain to the snap.
* the feedback pair is long because at 0.13 um its mismatch moved the trip points
* differently at each supply, which trim cannot follow.
xn1 n1 load vss vss sg13_lv_nmos w=1.5u l=0.5u    $ long channel, lower vt mismatch on the trip points
xn2 tap load n1 vss sg13_lv_nmos w=1.5u l=0.5u
xn3 vdd s3 n1 vss sg13_lv_nmos w=3u l=1u          $ trip points near 0.65 and 0.25 vdd at typical
xp1 p1 load vdd vdd sg13_lv_pmos w=3u l=0.5u      $ 2x nmos, centres the window
xp2 tap load p1 vdd sg13_lv_pmos w=3u l=0.5u
xp3 vss s3 p1 vdd sg13_lv_pmos w=9u l=0.5u

* stage 2
xn4 s2 tap vss vss sg13_lv_nmos w=3u l=0.26u      $ its threshold offset reaches the trip points through stage 1's gain
xp4 s2 tap vdd vdd sg13_lv_pmos w=6u l=0.26u

* stage 3 and its series resistor
xn5 s3 s2 vss vss sg13_lv_nmos w=2u l=0.13u
xp5 s3 s2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xr1 s3 load vss rhigh w=2u l=13u b=0          $ 6.5 squares, f_ref near 54 mhz at typical, wide bar for matching

* wire loads
xw1 tap vss cparasitic c=2f
xw2 s3 vss cparasitic c=1f
xw3 s2 vss cparasitic c=1f
xw4 n1 vss cparasitic c=0.5f
xw5 p1 vss cparasitic c=0.5f
.ends ring_osc
