* ring_ref: sub-volt bandgap reference for the ring supply regulator

* core mirror
* xp3 drains at vref while xp1 and xp2 drain at vbe, so each mirror leg is self-cascoded,
* a long device over a wide short one. With plain legs that drain difference moved vref
* by several millivolts over the supply range at 125 c.
* keep the mirror gate under 1 pf. The amplifier slews it with its tail current during
* start-up, and with 4u by 4u legs vref overshot by a third on a 1 us supply ramp.
.subckt ring_ref_core gate a b nb vref vdd vss
xp1 m1 gate vdd vdd sg13_lv_pmos w=2u l=2u      $ same density as the amplifier loads, so the amplifier output rests at o1
xp1c a gate m1 vdd sg13_lv_pmos w=8u l=1u       $ eight times the upper w/l, so m1 stays within about 0.1 v of vdd
xp2 m2 gate vdd vdd sg13_lv_pmos w=2u l=2u
xp2c b gate m2 vdd sg13_lv_pmos w=8u l=1u
xp3 m3 gate vdd vdd sg13_lv_pmos w=2u l=2u m=2  $ two legs into half of xr3, to halve the vref time constant
xp3c vref gate m3 vdd sg13_lv_pmos w=8u l=1u m=2
xp4 m4 gate vdd vdd sg13_lv_pmos w=1u l=2u      $ half a leg for the amplifier tail
xp4c nb gate m4 vdd sg13_lv_pmos w=4u l=1u

* bipolar pair
* the kit gives each npn13G2 instance 10% of area mismatch whatever its Nx, so each side
* is split into two instances. Four per side slowed the slow-corner start past 1.5 us
* through the larger emitter capacitance.
xq1_1 a a vss vss npn13G2 Nx=1
xq1_2 a a vss vss npn13G2 Nx=1
xq2_1 e2 e2 vss vss npn13G2 Nx=8                 $ eight times the emitter of each xq1, ln 8 of delta vbe
xq2_2 e2 e2 vss vss npn13G2 Nx=8

* ratioed resistors
* rhigh throughout, so its sheet corner and its -2300 ppm/k cancel in the ratios.
* xr2b is 4.8% shorter than xr2a. While the bipolars are off, b then sits below a and the
* amplifier drives the current up instead of resting there.
xr1 b e2 vss rhigh w=0.5u l=63u b=0              $ ptat share, set for equal vref at -40, 27 and 125 c
xr2a a vss vss rhigh w=0.5u l=504u b=0           $ about 0.7 ua per leg at typical
xr2b b vss vss rhigh w=0.5u l=480u b=0
xr3 vref vss vss rhigh w=0.5u l=171.5u b=0       $ vref near 0.75 v at typical, under 0.1 us with the regulator input pair
.ends ring_ref_core

* error amplifier
* the input common mode is vbe, up to 0.75 v at -40 c, so the pair is nmos.
.subckt ring_ref_amp a b gate nb pd_b vdd vss
xn_in1 o1 b tail vss sg13_lv_nmos w=2u l=1u      $ small, its gate load on a and b sets the second pole at xff
xn_in2 gate a tail vss sg13_lv_nmos w=2u l=1u
xp_l1 m5 o1 vdd vdd sg13_lv_pmos w=0.5u l=2u     $ a quarter of a core leg at a quarter of its current
xp_l1c o1 o1 m5 vdd sg13_lv_pmos w=2u l=1u
xp_l2 m6 o1 vdd vdd sg13_lv_pmos w=0.5u l=2u
xp_l2c gate o1 m6 vdd sg13_lv_pmos w=2u l=1u
xn_tail tail nb vss vss sg13_lv_nmos w=1u l=8u
xn_b nb nb vss vss sg13_lv_nmos w=1u l=8u
xoff_o1 o1 pd_b vdd vdd sg13_lv_pmos w=0.3u l=1u

* xdummy copies the drain leakage of xs_pull onto o1. Unmatched, that leakage offset the
* amplifier by over a millivolt at 125 c and made it follow the supply.
xdummy o1 vss vss vss sg13_lv_nmos w=0.6u l=1u
.ends ring_ref_amp

* start-up and power-down of the mirror gate
* xs_up takes its source from the mirror gate, not vdd, so in the running state it has
* at most 0.15 v of gate drive and the detector draws leakage only.
.subckt ring_ref_start gate vref pd_b vdd vss
xs_up kick vref gate vdd sg13_lv_pmos w=0.15u l=10u
xs_dn kick vref vss vss sg13_lv_nmos w=0.3u l=1u  $ releases the kick before vref is halfway up at -40 c
xs_pull gate kick enable vss sg13_lv_nmos w=0.6u l=1u  $ wide, so the kick lands early in a 1 us ramp at 125 c
xs_en enable pd_b vss vss sg13_lv_nmos w=0.3u l=2u
xoff_gate gate pd_b vdd vdd sg13_lv_pmos w=0.3u l=1u  $ long, for its leakage into the mirror gate at 125 c
.ends ring_ref_start

.subckt ring_ref vref pd vdd vss
xpd_p pd_b pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpd_n pd_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xcore gate a b nb vref vdd vss ring_ref_core
xamp a b gate nb pd_b vdd vss ring_ref_amp
xstart gate vref pd_b vdd vss ring_ref_start
.ends ring_ref
