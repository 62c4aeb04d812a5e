* tap_buffer: both phases of a ring tap
.subckt tap_buffer in out out_b vdd vss

* first inverter, minimum size to keep the ring tap light
xn1 a in vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1 a in vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* phase split
* out_b turns over in the inverter, out passes an always-on transmission gate in
* its place, so both phases are two stages from a.
xn2 b a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 b a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn5 a vdd c vss sg13_lv_nmos w=0.35u l=0.13u    $ under the inverter's size, because a also sees the out driver's gate through it
xp5 a vss c vdd sg13_lv_pmos w=0.7u l=0.13u

* output drivers, equal size for both phases
xn3 out c vss vss sg13_lv_nmos w=1u l=0.13u      $ mixer gates and the pad line
xp3 out c vdd vdd sg13_lv_pmos w=2u l=0.13u
xn4 out_b b vss vss sg13_lv_nmos w=1u l=0.13u
xp4 out_b b vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends tap_buffer
