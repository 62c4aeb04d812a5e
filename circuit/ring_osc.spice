* ring_osc: three-stage ring, schmitt first stage, resistive loaded stage
.subckt ring_osc load tap vdd vss

* stage 1, schmitt inverter
* the load node swings between the two trip points, so its charge time dominates the period
xn1 n1 load vss vss sg13_lv_nmos w=1u l=0.5u      $ long channel, lower vt mismatch on the trip points
xn2 tap load n1 vss sg13_lv_nmos w=1u l=0.5u
xn3 vdd tap n1 vss sg13_lv_nmos w=2u l=0.13u      $ strong feedback, snaps the slow input over
xp1 p1 load vdd vdd sg13_lv_pmos w=2u l=0.5u      $ 2x nmos, centres the window
xp2 tap load p1 vdd sg13_lv_pmos w=2u l=0.5u
xp3 vss tap p1 vdd sg13_lv_pmos w=4u l=0.13u

* stage 2
xn4 s2 tap vss vss sg13_lv_nmos w=0.5u l=0.13u    $ only drives stage 3 gates
xp4 s2 tap vdd vdd sg13_lv_pmos w=1u l=0.13u

* stage 3 and its series resistor
* ron stays under a tenth of the rhigh, so vt and supply barely move the charge time
xn5 s3 s2 vss vss sg13_lv_nmos w=2u l=0.13u
xp5 s3 s2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xr1 s3 load vss rhigh w=2u l=14u b=0          $ 7 squares, about 9.6 kohm, wide bar for matching

* wire loads
xw1 tap vss cparasitic c=2f
xw2 s3 vss cparasitic c=1f
.ends ring_osc
