* ring_ldo: pmos-pass regulator for the ring supply, vdd_ring = vref * 29 / 21

* error amplifier, gate drive, pass device and compensation
* The pass gate is loaded by a diode that mirrors the pass device, so the gate-drive gain
* falls as the load rises and the loop's unity gain stays near 2 to 5 mhz from 20 to 150 ua
* although the pass transconductance changes thirtyfold. At 1.08 v the pass device is in
* triode and the crossing falls to 0.05 to 2 mhz. A fast proportional path and a slow
* integrator both steer current into that diode, and the integrator's zero sits below the
* unity gain at every load.
.subckt ldo_amp vref fb pd vdd_ring vdd vss

* power-down
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u

* bias from vref
xmr pr vref sb vss sg13_lv_nmos w=2u l=2u
xrb sb sbx vss rhigh w=0.5u l=270u b=0                $ 0.4 ua at typical, no current drawn from vref
xsb sbx pdb vss vss sg13_lv_nmos w=1u l=0.13u
xpr pr pr vdd vdd sg13_lv_pmos w=1u l=2u
xpb nb pr vdd vdd sg13_lv_pmos w=0.5u l=2u
xnb nb nb vss vss sg13_lv_nmos w=0.5u l=2u
xnboff nb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* proportional path
* The feedback side is mirrored onto the gate four times and the reference side sinks from
* the gate directly, which buys more transconductance per microamp than a mirror load and
* lets the pair pull the gate down at start-up.
xtp cp nb vss vss sg13_lv_nmos w=1.5u l=2u           $ 0.7 ua tail, 3x the bias leg
xma g vref cp vss sg13_lv_nmos w=4u l=1u
xmb pb fb cp vss sg13_lv_nmos w=4u l=1u
xpbd pb pb vdd vdd sg13_lv_pmos w=1u l=1u
xpo g pb vdd vdd sg13_lv_pmos w=4u l=1u              $ sets the unity gain, about 20 us onto the gate

* integrator
* The lv nmos keeps an output resistance of only about 1 v / id at any length, so the
* sink mirror is a self-cascode. A plain nmos mirror left 5 to 9 mv of systematic offset
* and 30 db of gain at the hot corners.
xti ci nb vss vss sg13_lv_nmos w=0.5u l=2u
xia ia vref ci vss sg13_lv_nmos w=2u l=4u            $ long and narrow, 4 us keeps the integrator capacitor small
xib ib fb ci vss sg13_lv_nmos w=2u l=4u
xpia ia ia vdd vdd sg13_lv_pmos w=4u l=4u            $ wide, so the pair keeps its drain headroom at 1.08 v
xpib ib ib vdd vdd sg13_lv_pmos w=4u l=4u
xpis i ia vdd vdd sg13_lv_pmos w=4u l=4u
xpin nc ib vdd vdd sg13_lv_pmos w=4u l=4u
xnnt nc nc nn vss sg13_lv_nmos w=4u l=1u
xnnb nn nc vss vss sg13_lv_nmos w=1u l=4u
xnist i nc ns vss sg13_lv_nmos w=4u l=1u
xnisb ns nc vss vss sg13_lv_nmos w=1u l=4u
xci i vss cap_cmim w=55u l=55u                      $ 4.5 pf, zero near 100 to 300 khz. An nmos capacitor here leaked 10 to 100 na hot and cost 20 db of gain

* gate drive
* The mirror diode is narrow, so its threshold sits below the pass fingers' and it carries
* about 1/50 of the pass current. More diode current loads the gate and starves the slow
* corners at 1.08 v, where the pass device is in triode.
xmc g i ms vss sg13_lv_nmos w=2u l=2u                $ long, so i stays above the sink cascode's floor at the fast corner
xmcoff ms pdb msx vss sg13_lv_nmos w=2u l=0.13u
xrs msx vss vss rhigh w=0.5u l=5u b=0                 $ 15 kohm, more starves the gate pull-down at 1.08 v, slow, where the diode draws 7 ua
xmd g g vdd vdd sg13_lv_pmos w=1u l=0.2u
xoff g pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* start-up pull-down
* The inverter turns the pass device fully on while vdd_ring is below about 0.6 v. In
* regulation its pmos sees at most 0.29 v and stays off.
xstp1 st0 pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xstp2 st vdd_ring st0 vdd sg13_lv_pmos w=2u l=0.5u
xstn st vdd_ring vss vss sg13_lv_nmos w=0.3u l=2u
xstoff st pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xstart g st vss vss sg13_lv_nmos w=2u l=0.13u

* pass device
* 20 um fingers at 0.2 um. Fingers of 5 um at 0.13 um leak 1 to 3 ua at the fast corner,
* as much as the divider draws, and the output then drifts up with no load.
xpass vdd_ring g vdd vdd sg13_lv_pmos w=200u l=0.2u ng=10  $ 150 ua at 30 mv with a 0.61 v gate drive, slow corner

.ends ldo_amp

* feedback divider
* 29 equal units, 8 above the tap and 21 below, so the ratio holds at every corner. Retune by
* moving the tap. The 24 kohm units draw 1.5 ua at 1.035 v.
.subckt ldo_divider vdd_ring tap vss
xtop1 vdd_ring t1 vss rhigh w=0.5u l=8.1u b=0
xtop2 t1 t2 vss rhigh w=0.5u l=8.1u b=0
xtop3 t2 t3 vss rhigh w=0.5u l=8.1u b=0
xtop4 t3 t4 vss rhigh w=0.5u l=8.1u b=0
xtop5 t4 t5 vss rhigh w=0.5u l=8.1u b=0
xtop6 t5 t6 vss rhigh w=0.5u l=8.1u b=0
xtop7 t6 t7 vss rhigh w=0.5u l=8.1u b=0
xtop8 t7 tap vss rhigh w=0.5u l=8.1u b=0
xbottom1 tap b1 vss rhigh w=0.5u l=8.1u b=0
xbottom2 b1 b2 vss rhigh w=0.5u l=8.1u b=0
xbottom3 b2 b3 vss rhigh w=0.5u l=8.1u b=0
xbottom4 b3 b4 vss rhigh w=0.5u l=8.1u b=0
xbottom5 b4 b5 vss rhigh w=0.5u l=8.1u b=0
xbottom6 b5 b6 vss rhigh w=0.5u l=8.1u b=0
xbottom7 b6 b7 vss rhigh w=0.5u l=8.1u b=0
xbottom8 b7 b8 vss rhigh w=0.5u l=8.1u b=0
xbottom9 b8 b9 vss rhigh w=0.5u l=8.1u b=0
xbottom10 b9 b10 vss rhigh w=0.5u l=8.1u b=0
xbottom11 b10 b11 vss rhigh w=0.5u l=8.1u b=0
xbottom12 b11 b12 vss rhigh w=0.5u l=8.1u b=0
xbottom13 b12 b13 vss rhigh w=0.5u l=8.1u b=0
xbottom14 b13 b14 vss rhigh w=0.5u l=8.1u b=0
xbottom15 b14 b15 vss rhigh w=0.5u l=8.1u b=0
xbottom16 b15 b16 vss rhigh w=0.5u l=8.1u b=0
xbottom17 b16 b17 vss rhigh w=0.5u l=8.1u b=0
xbottom18 b17 b18 vss rhigh w=0.5u l=8.1u b=0
xbottom19 b18 b19 vss rhigh w=0.5u l=8.1u b=0
xbottom20 b19 b20 vss rhigh w=0.5u l=8.1u b=0
xbottom21 b20 vss vss rhigh w=0.5u l=8.1u b=0
.ends ldo_divider

* decoupling
* pmos in accumulation, well and diffusions on vss: about 10 ff/um2 at 1.035 v and no gate
* leakage to speak of, where an inverted nmos leaks 0.2 na/um2 at typical
* The rings draw about 0.4 pc peak to peak between their transitions, so 50 pf keeps the
* ripple near 8 mv.
.subckt ldo_decap vdd_ring vss
xc1 vss vdd_ring vss vss sg13_lv_pmos w=50u l=10u ng=5
xc2 vss vdd_ring vss vss sg13_lv_pmos w=50u l=10u ng=5
xc3 vss vdd_ring vss vss sg13_lv_pmos w=50u l=10u ng=5
xc4 vss vdd_ring vss vss sg13_lv_pmos w=50u l=10u ng=5
xc5 vss vdd_ring vss vss sg13_lv_pmos w=50u l=10u ng=5
xc6 vss vdd_ring vss vss sg13_lv_pmos w=50u l=10u ng=5
xc7 vss vdd_ring vss vss sg13_lv_pmos w=50u l=10u ng=5
xc8 vss vdd_ring vss vss sg13_lv_pmos w=50u l=10u ng=5
xc9 vss vdd_ring vss vss sg13_lv_pmos w=50u l=10u ng=5
xc10 vss vdd_ring vss vss sg13_lv_pmos w=50u l=10u ng=5
.ends ldo_decap

.subckt ring_ldo vref pd vdd_ring vdd vss
xamp vref tap pd vdd_ring vdd vss ldo_amp
xdivider vdd_ring tap vss ldo_divider
xdecap vdd_ring vss ldo_decap
.ends ring_ldo
