Design failures
===============

Each entry gives what failed, the cause, and what was changed. Figures are from
the schematic with estimated wire loads unless stated otherwise.

Plain ring turned back before the rail
--------------------------------------

A three-inverter ring with one channel length left the loaded node swinging over
only part of the supply. The node turned back as soon as stages 1 and 2 had
responded, so a 10% larger load lengthened the period by about 4%, and the
loaded-stage share came out far below 0.8. Stage 1 was made a six-transistor
Schmitt inverter, so the loaded node now swings between two set trip points, and
stage 3 drives the node through a series resistor, rhigh at first and rppd now.

Supply ratio of the Schmitt ring
--------------------------------

With the Schmitt feedback gated by the tap, the beat ratio of the pair moved
5.5% from 1.08 to 1.32 V at typical. The loop delay of the Schmitt inverter,
about 1.5 ns per edge, does not scale with the load and falls with supply. The
attempts, each on the pair at typical and code 64, were short ro_pair runs of the
schematic through the trim procedure's pair deck, outside signoff, and their
scripts were not kept:

================================================  ===========
change                                            ratio shift
================================================  ===========
feedback gated by the tap (first cut)             5.5%
shorter stage-1 channel                           slope of period against load moved with supply
transistor-limited stage 3                        3.4%
feedback devices 4/8 um, gated by the tap         4.2%
feedback gated by stage 3, 4/8 um, rhigh 9 um     1.6%
feedback gated by stage 3, 4/4 um, rhigh 12.5 um  3.2%
as above, stage 2 at 1.5/3 um                     2.4%
long feedback pair and stage 2, rhigh 13 um       1.5%
================================================  ===========

The 4/8 um feedback gated by stage 3 had the best ratio but latched at ff,
125 C. There the low trip point fell below the rail at 1.2 V and above, because
the short pmos feedback device gains on the long input devices when hot. The
feedback was cut to 4/4 um and the input devices widened to 1.5/3 um, which
keeps the trip points within 0.15 to 0.81 VDD at ff, 125 C, 1.32 V. The larger
stage 2 shortens the part of the loop delay that moves with supply. The long
feedback pair of the next section came last, for mismatch, and also lowered
the nominal shift.

Supply ratio under mismatch
---------------------------

On three fixed-seed mismatch samples at the slow corner the ratio moved 8.6%,
3.2% and 11.0% from 1.08 to 1.32 V, against 2.4% without mismatch. Trim
cancels an offset at the supply where it runs, but an offset of a trip point
changes the charge time by R·C·dV/(VDD - V_trip), which shrinks from 1.08 to
1.32 V while the capacitive part of the period does not. A few millivolts
anywhere in the Schmitt loop move the ratio by about 0.0005 over the supply
range, more than a tenth of the 0.04 ratio.

Runs with the mismatch of one device group turned off at a time (kit device
subcircuits copied into the run folder with that group's spread scaled by
1e-6, so every other draw stays the same) put most of the worst sample's shift
on the 0.13 um stage-1 feedback pair. The attempts, on the slow corner's
samples 1, 2 and 3, in ro_pair runs of the schematic outside signoff:

=========================================================  =====================
change                                                     shift, samples 1/2/3
=========================================================  =====================
feedback pair 12/0.39 um, same W/L                         sample 3 34%, slow
                                                           f_ref fell to 26 MHz
feedback pair 3/1 um and 9/0.5 um, sized on the trip       sample 3 3.6%
points
as above, stage 2 at 3/6 um and 0.26 um, rhigh 13 um       3.5% / 4.3% / 0.5%
=========================================================  =====================

The last is the design as built, before the wire loads of the internal nodes
were added. Over five samples the supply bench now gives at most 4.48% at slow
and 4.64% at fast, against 3%. Sample 2's share sits in the
stage-1 input device xn2 and in stages 2 and 3. Larger stage-1 devices load
the sensing node, and the sensitivity at slow and -40 C is already down to
42 kHz/fF against 40, so sizing alone is unlikely to give the further factor
of three to four. A ring whose trip points and charging current do not move
with supply, from a local regulated rail or a reference, would be needed. The
row supply_ratio_mismatch stays open.

The ring was changed afterwards (rppd, a weaker stage 1, unit-cell arrays), so
the fixed-seed samples now draw over a different set of devices. A one-sigma
threshold offset placed on one sensing-ring device at a time, at the slow
corner on a scratch copy, moved the shift by about 1.0% for xn1, 1.1% for xn2,
0.9% for xp2, 0.8% for xp1 and 0.6% for xn3, about 3% at one sigma over both
rings. Two more attempts on that copy doubled the gate area of the stage-1
input devices, with and without the stacked switches, and cost 5 to 10% of
sensitivity at slow and 125 C. Halving the feedback devices raised the worst
of five samples from 4.56% to 5.11%. In CI the supply bench now gives 1.77 to
6.96% at slow and 2.39 to 4.73% at fast over five samples. The fix stays a
ring supply that does not move with vdd, which the port vdd_ring leaves room
for.

On the extracted core CI gave 1.48 to 7.14% at slow and 1.25 to 8.58% at fast
over the same five samples, and the worst at fast went from 4.73% to 8.58% (sample 4).
The cause was not traced. The extracted devices carry no pre-layout diffusion
estimate and the inner nodes carry drawn wiring, which can change how much of
the loop delay each mismatched device sets. No attempt was made on the drawn
core.

Chain runs stopped on a timestep too small
------------------------------------------

The chain deck stopped with a timestep too small at ``vdd`` at about 0.5 us at
typical, 0.19 us at fast and 4.6 us at xff, while the ring pair alone always
ran. The point of failure moved with the step limit and the run length, and it
fell on a snap of a Schmitt loop. Those loops had internal nodes with no
capacitance beyond the devices' own. Raising ``itl4`` or halving the step limit
did not help. Two changes ran every failing deck to its end: estimated wire
loads on the internal nodes of both Schmitt circuits (0.5 to 1 fF), and
``trtol=1`` in the chain deck, which costs about a fifth more time. Both were
kept, with ``abstol=1e-10 vntol=1e-5 rshunt=1e12`` besides ``method=gear
reltol=1e-4``. Once the decks solved with KLU, CI's chain decks of every corner
and both ripple decks ran to their end without ``trtol=1`` (scratch copies of
the decks of the CI run at 7299226), 22 to 40% faster, so it was taken out.
The beat error moved by 0.03 points at most, the power by 0.2% at most, and
the ripple figure from 0.71% to 1.21%.

Merged trim switches changed the step
-------------------------------------

A switch per unit capacitor (127 devices an array) made each pair run about
three times slower, so each bit got one switch of 2^k fingers. The shared
drains of the fingers left less junction on the open bottom plate, and the
step grew from 1.39 fF at the least bit to 2.05 fF at the major carry
(AC run of benches/trim_step.sp, typical). Giving the merged switches the
junction area of 2^k unshared drains brought the major carry to 1.86 fF, still
above the budget's 1.6 fF. The array is now built of unit cells, each with its
own switch, and ``make trim_step`` gives one step at every code, 1.230 to
1.241 fF at typical. A pair run with a switch per unit took 18.5 s for 160 ns
at typical on one core, against 3.9 s with merged switches.

Trim unit generator
-------------------

With its default contact inset, Magic's cap_cmim generator writes no Vmim on a
1.15 um plate, so the top plate is left unconnected. One 0.42 um via needs
0.36 um of MIM around it. The probe passes ``cap_surround 0``, which leaves one
centred Vmim. Magic also exits with 0 after a script error, so the probe target
removes its build folder first and a failed probe stops at DRC on the missing
GDS.

Sensitivity at the slow, cold corner
------------------------------------

With rhigh in stage 3 the ring ran at 33.6 MHz at slow and -40 C against
47.5 MHz at slow and 125 C, because rhigh rises by about 2300 ppm/K as it cools
and moves by 25% between its process corners. Sensitivity follows the
frequency at a given loaded-stage share, so it was 42.0 kHz/fF there against
the margin target of 46. The resistor was changed to rppd of the same
resistance (1 x 34.6 um), whose temperature coefficient is 170 ppm/K and whose
spread is 10%. On its own this raised the worst sensitivity to 50.5 kHz/fF,
now at slow and 125 C, cut the fastest f_ref from 88 to 70 MHz and the
temperature shift of the ratio from 7.8 to 13.2% to 4.0 to 8.0% (signoff sim of
the sense, supply and temp benches at the five corners, on a scratch copy with
the pair deck of the time). The low-pass stays rhigh, so its corner no longer
follows the ring. The chain, which runs at every corner and at ff, 1.08 V,
125 C with bcs passives, covers the window (Design review, DR4).

Stage-1 crowbar current
-----------------------

The chain drew 0.237 mW at typical against a target of 0.2 mW. One ring with
its tap buffer drew 93.7 uA, of which 56.5 uA flowed in the stage-1 branches,
because the loaded node sits between the trip points all the time and one of
the two stacks conducts through a whole half period. The attempts ran on a
scratch copy that still had the pair deck with 5 fF tap loads and the merged
trim switches. They were quick pair and single-ring runs of the schematic in
scratch decks at tt, slow and fast, and ``signoff sim`` of the sense and supply
benches where marked (sim). The strength of the input devices (xn1, xp1) and
feedback devices (xn3, xp3) was scaled together with their ratio kept.

=================================================  =========  ========  ============  ============
change                                             ring, uA   f_ref tt  S slow 125C   supply fast
=================================================  =========  ========  ============  ============
rppd start point                                   93.7       55.80     50.5 (sim)    2.66% (sim)
strength / 2 by doubling L                         70.0       52.94                   1.69% (tt)
strength / 2 by halving W                          65.3       55.32                   2.49%
as above, stage-1 switches at half W               67.1       50.37                   1.79% (tt)
strength / 4 at the same area, R 31.8 um           55.8       55.48     46.1 (sim)    1.92% (sim)
strength / 8, R 30 um                              49.4       53.39                   1.37%
strength / 4, stage 2 halved                       52.1       61.20     51.6          2.61%
strength / 4, feedback L doubled                   58.9       53.34     42.2          3.34%
strength / 4, stage 2 at 1.5 times                 60.8       51.45     42.6          1.10%
strength / 4, switches 2.9/0.26 and 5.8/0.26 um,   53.1       57.37     49.5 (sim)    1.91% (sim)
R 34.6 um
=================================================  =========  ========  ============  ============

A weaker stage 1 lowers the supply shift and the power but lengthens the part
of the period that does not follow the load, which costs sensitivity. Short,
wide stacked switches (xn2, xp2) at the same gate area win the snap back. The
last row is the design as built. The chain at typical drew 0.142 mW on the
scratch copy and 0.143 mW in CI.

Pair runs at ss and -40 C
-------------------------

Once the pair runs simulated the whole macro, each run at ss and -40 C took 300
to 400 s against 12 to 25 s elsewhere, in a ``signoff sim`` of the sense,
supply, temp and trim benches at the five corners on the schematic. ngspice found a near-singular pivot at
an internal node of a low-pass rhigh, and the matrix fill-in then grew from
about 850 to 68,000 entries, so the factor took nearly all of the run. The
same happened with every trim switch closed, so the open plates were not the
cause. ``rshunt=1e12``, as the chain deck already had, brought one 160 ns
pair deck of that run, repeated alone in ngspice, back to 17 s, with
frequencies within 10 ppm. It is set in the [spice] options
of signoff/dhacf.toml, so every run that signoff starts or that includes its
header has it.

Trim step at the slow corner
----------------------------

With a 1 um switch per unit, the step between adjacent codes was 1.66 fF of
electrode at slow (signoff sim of the trim bench, nominal), above the budget's
1.6 fF, so half a step was already the residual target of 0.85 fF. The switch
was widened to 1.5 um, whose larger drain junction leaves more of an open
unit's capacitance in series with its plate. The step at typical fell from
1.391 to 1.230 fF (``make trim_step``), and over ten mismatch samples at slow
the step was 1.45 to 1.53 fF and the residual at most 0.69 fF. The sensing
node gained about 10 fF at mid-code.

Fixed capacitance of the drawn trim array
-----------------------------------------

The first drawn array fenced every bottom plate with a Metal5 vss mesh, because
bare plates at 2.7 um pitch coupled about 0.37 fF a side to their neighbours and
the checkerboard made that coupling depend on bit 6 (steps 0.57 to 1.74 fF).
The fence made the steps even, 0.812 to 0.958 fF, but it added about 2.2 fF
from each bottom plate to vss, and the node's TopMetal1 sheet over the fence
coupled 33 fF to vss. The extracted array had 282.8 fF at code 64 against
196 fF on the schematic (``make trim_step`` on the extracted array), and the
sense bench on the extracted core gave 46.2 / 44.2 kHz/fF at slow
(``signoff sim`` of the sense bench at slow), against 49.8 / 47.2 on the
schematic. The fence was removed, the pitch went to 3.28 um, and node runs on a
1.64 um TopMetal1 strip over each column, joined by one bar, so it couples
15.4 fF to vss. Code 64 came down to 251.1 fF and the sensitivity at slow to
50.2 / 48.0 kHz/fF on the extracted core.

Edge units and the 31 to 32 step
--------------------------------

Without the fence, a unit beside the dummy ring loses about 0.25 fF of step
while bit 6 is off and about 0.11 fF while it is on. With the bit map of the
first cut, bit 5 had 12 of its 32 units on the ring, bits 0 to 4 far fewer, and
the 31 to 32 step fell to 0.47 fF with node strips and 0.61 fF with one bar
(extracted, ``make trim_step`` on scratch variants). The bit map was redrawn so
that each lower bit holds as many ring sides as all bits below it together, or
one more, with bit 6 still on the checkerboard. Every step is now 1.000 to
1.575 fF at typical, monotonic.

First DRC of the core
---------------------

The first ``signoff run`` of ro_pair found two spacing errors in the wiring of
the pair. The TopMetal1 plate of a c_ref half sat 1.48 um from the link that
takes the node down to the ring, a notch on one net (TM1.b, 1.64 um), and with
the narrower node exit of the second array the Metal5 bottom plates of the two
c_ref halves came 0.04 um apart (M5.b). The ring was moved 0.2 um further out,
and the two bottom plates are joined under the node strip.

Phase overlap in the tap buffer
-------------------------------

The tap buffer took out through one inverter from a and out_b through two, so
out_b lagged by one gate delay and the mixer's two phases overlapped on every
edge. A scratch deck of one tap buffer on the schematic, driven by a 56 MHz
pulse with 150 ps edges and loaded by the gates of one mixer, gave the skew at
the vdd/2 crossings below (out minus out_b, so a negative skew means out
leads). It was run at tt, at ss with 1.08 V and -40 C, and at ff with 1.32 V and
125 C.

=====================================  ===============  ===============  ===============
out path                               tt, rise/fall    ss, rise/fall    ff, rise/fall
=====================================  ===============  ===============  ===============
one inverter (first cut)               -60.6 / -59.2    -97.2 / -96.9    -44.3 / -40.6
gate 0.5/1 um, inverter                -15.5 / -14.6    -10.8 / -22.6    -15.3 / -13.6
gate 0.4/0.8 um, inverter              -7.7 / -6.1      3.7 / -7.2       -9.8 / -8.4
gate 0.35/0.7 um, inverter             -2.9 / -0.7      12.4 / 2.8       -6.4 / -5.0
gate 0.3/0.6 um, inverter              2.5 / 5.8        22.0 / 15.0      -2.4 / -0.9
=====================================  ===============  ===============  ===============

out now passes an always-on transmission gate (xn5, xp5) where out_b passes the
split inverter, so both phases are two stages from a. The gate is smaller than
the split inverter, because it also hands the out driver's gate capacitance
back to a, which slows both paths. At 0.35/0.7 um the skew stays within 12.4 ps
at every corner of the deck, sf and fs included. The buffer became 8.4 um wide
against 6.6 um, because the gate's Metal2 ties to vdd and vss run beside its
column, and the block grew by 3.6 um.

On the extracted core, in a scratch copy of the ref_ring bench at tt with the
mixer on the four phases, the mean skew over four cycles went from -102 / -121 ps
to -5 / -19 ps on ref and from -93 / -127 ps to 1 / -23 ps on sense (rise /
fall). The chain at typical (``signoff sim`` of the chain bench on the extracted
core) gave 56.13 MHz for f_ref, 53.93 MHz for f_s, 0.142 mW and a beat error of
0.0099%, against 56.10 MHz, 53.91 MHz, 0.141 mW and 0.010% in the last CI run
before the change. Neither scratch deck was kept.

Model of the trim array as fixed bit weights
--------------------------------------------

The first fits of the real-number model took each trim bit as a fixed
capacitance, read by toggling single bits on the extracted core at typical
(scratch runs of the model bench, `python3 -m dhacf.model` outside signoff).
With the bits read about code 64 the model put a 23 fF step between codes 63
and 64, where the transistors step by about 1.5 fF, and with the bits read about
code 0 it missed the beat at code 60 by 3.8%. One straight line through codes
32, 64 and 96 missed by 11%. A sweep of the reference code on the same netlist
gave 34 ps of reference period a code below code 64 and 26 ps above it,
monotonic, with no jump at the carry. An open unit couples to the plates of its
neighbours, and bit 6 fills the checkerboard, so every lower bit adds less while
bit 6 is set and the array is not a sum of bit weights. The model now holds the
array as a table at codes 0, 32, 64, 96 and 127, straight between them, and at
typical it missed the transistors by 0.03% at the code that it picked.

A beat already high at reset release
------------------------------------

The first cut of the counter left reset with its gate timer at zero, so the
gate that only opens the counting ended on the first cycle after release,
while the beat synchroniser still held its reset zeros. A beat that was high at
release then looked like a rising edge in the first full gate, and its count
came out one too high (2290 against 2288.81 from the ratio in the counter
bench's typical case). The timer now leaves reset at 2, so that opening gate
ends once the synchroniser holds real samples, and the first count arrives
two cycles later.

Counter power with the flow's clock buffer
------------------------------------------

With the clock-tree buffer that the stock flow picks, sg13g2_buf_4, the routed
counter drew 0.082 mW at the typical library (flow bench, scratch run), over
its 0.08 mW budget. The tree now uses sg13g2_buf_1, which gave 0.068 mW with a
worst clock-pin slew of 112 ps at typical and 168 ps at the slow library.

Resolution of a count that never changes
----------------------------------------

The first model bench took the resolution from the spread of 20 counts at one
electrode. At one corner of a `signoff sim` of the model bench the fraction of
a count in each gate stayed the same, every count was equal and the resolution
came out 0 aF, which hides the quantization. The electrode now steps by a
twentieth of a count after each gate, and the resolution is the spread of each
count's error against the model's own count at that electrode.

Model runs of mixed length
--------------------------

With the fit runs cut to five periods of the slower ring after a first run of
140 ns, the model missed the transistors by 0.24% at typical, against 0.005%
when every run was 160 ns (``signoff sim`` of the model bench at tt on the
extracted core). The model takes each ring's period from several runs, and the
numerical error of a period, about 1e-4 of it, depends on the run's length and
settling window, so it no longer cancelled in the beat. Every transistor run of
the model bench is now 140 ns with the same settling window, and the same
bench gave 0.055%.

Trim search that trusted a distant secant
-----------------------------------------

The first cut of the three-run trim search stopped as soon as the secant
through the two codes nearest the target pointed at a code already measured.
On a stand-in of the drawn array with a short step at every carry into bit 4
(``tests/test_trim.py``) it picked code 112 where 111 was nearer, because the
secant ran from code 64 and averaged the steps of 48 codes. The search now
keeps a code only when the target lies within a third of a step of it, since no
step of the drawn array is under two thirds of the mean step about it, and
otherwise measures its neighbour on the target's side. On the same stand-in
it finds the nearest code at every target from code 20 to 113, with 2.6
measurements on average where the ratio falls by the drawn slope and 3.2 where
it falls 15% faster or slower, and never more than 4.

The flow under a parallel make
------------------------------

With the unit tests run beside the configurations through ``make -j 2``, the
CI run of ``.ci/run`` at bf8c539 lost every flow row: the stock flow's own make
took the calling make's job slots from the environment, ran its floorplan steps
out of order and stopped on a missing ``2_1_floorplan.sdc``. The flow bench now
starts the flow without ``MAKEFLAGS``, ``MFLAGS`` and ``MAKELEVEL``, and the
next CI run routed the counter as before.

Chain started with the rings half a cycle apart
-----------------------------------------------

To cut each chain run by about 12%, the sensing ring's loaded node was started
at vdd and the reference ring's at 0, so that the first Schmitt edge came a
quarter of a beat period in (a scratch copy of CI's chain deck at tt). The
sensing ring then ran 0.13% slower than with both nodes started at 0, because
the open bottom plates of its array took microseconds to settle from the new
start, and the beat moved by 3%. The rings still start in phase.

Supply ratio with unlike loaded nodes
-------------------------------------

With the five-bit sensing array the two loaded nodes stopped being alike. In
ro_pair runs of the schematic at slow with estimated wire loads (scratch
copies, trim code 50, the first cut of the ring below), the ratio moved 3.6%
of 0.04 from 1.08 to 1.32 V, against 1.4% for the same ring with the seven-bit
array on both nodes.
The reference node then carried about 77 open units against the sensing
node's 15, and an open unit's residue is its cap_cmim in series with the
switch's drain junction, whose capacitance follows the swing and with it the
supply. An ideal capacitor in place of the reference array gave 1.0%, and a
linear 2 fF from each of its bottom plates to vss gave 1.85%. The drawn
reference array therefore fences every bottom plate with vss Metal5 again
(see Fixed capacitance of the drawn trim array), which also makes its steps
even. The fence's fixed capacitance now sits on the reference node, where it
only replaces part of c_ref. The sensing array stays unfenced, because 0.2 um
guard lines cut its span from 40.2 to 31.1 fF, below the 40 fF that covers 6%
of the electrode either way (``make trim_step``), and moving its dummy ring
out by 0.4 or 0.8 um gained only 0.3 to 0.45 fF.

Stage-1 area and the supply ratio at fast
-----------------------------------------

The first cut of the quieter ring put four times the area on the feedback pair
(xn3 3/4 um, xp3 9/2 um) and twice the area on the four input devices at the
same W/L (xn1 1.06/1.41, xn2 4.1/0.37, xp1 2.12/1.41, xp2 8.2/0.37 um). Its
stage-1 noise at 1 Hz fell from 10.5 and 13.6 to 7.5 and 9.4 uV/sqrt(Hz) at the
upper and lower trip points, and the model gave 73 aF at typical (``signoff
sim`` of the model bench at tt). On the extracted core, though, the nominal
supply row gave 3.48% at fast and 2.21% at slow (``make supply_spread``),
against 1.83% and 1.75% before and a limit of 3%.

Schematic pair runs at fast (scratch copies with the fenced reference array at
code 88) put the cause in stage 1's own delay. The ratio moved 3.33% of itself
from 1.08 to 1.32 V as drawn, 3.19% with stage 3 twice as wide, 2.31% with the
feedback pair at its former size and xn2 and xp2 twice as wide at 0.26 um,
2.18% with the feedback pair alone back at its former size, and 1.84% with xn2
and xp2 back too. The former ring gave 1.95% in the same runs. Larger feedback
gates and longer snap devices slow stage 1's switching, so the fixed part of
the period grows and follows the supply, and with it the loaded-stage share
that scales the ratio. Only xn1 and xp1 keep twice their area. Their noise at
1 Hz is 8.9 and 12.0 uV/sqrt(Hz) at typical, and at slow the nominal shift
fell from 1.82% to 1.02% in the same runs. rppd went to 0.72 um for the smaller
node, and c_ref to 5.75 um plates.

Under mismatch the new sizing did not reach the row's 3%. The first cut gave
a mean of 2.45% and a sigma of 1.86% at slow over 20 samples of seed 2
(``make supply_spread``), worst 6.94%, and 3.09% and 1.62% at fast, worst
6.65%. The ring as built gave 2.18% and 1.75% at slow, worst 7.91%, and 1.85%
and 1.44% at fast, worst 6.60%, on the same samples, and 4.98% and 4.46% on
CI's five samples (CI run at 3ac1e8b), against 3.60% and 3.23% with the
seven-bit array. Twice the area on xn1 and xp1 alone divides only their share
of the offset by 1.4, and three sigma stays near 7%, so the regulated ring
supply remains the fix.

A wider trip window
-------------------

Widening stage 1's window lowers the period's sensitivity to each trip point
relative to the period. From the RC charge between the trip points, moving
them from 0.63 and 0.26 to 0.72 and 0.25 of the supply (xn3 at 8/4 um and xp3
at 11/2 um) lowers it from 2.75 and 3.32 to 2.44 and 2.62 per unit of the
supply. Stage 1's input-referred noise at 1 Hz, from ``.noise`` at typical,
was 7.5 and 9.4 uV/sqrt(Hz) at the upper and lower trip points, and 8.1 and 9.2
with the wider window, so the flicker part of sigma_y falls by about 16%. In the fenced schematic pair at slow, though, the
nominal supply shift rose from 1.85% to 2.8%, because a trip point nearer the
rail moves more with the supply. These runs used the first cut of the ring.
The window stays at 0.63 and 0.26, and the
trip-point rows of the dhacf configuration hold the upper trip point within
0.55 to 0.7 of the supply and the lower within 0.2 to 0.32.

Model fit runs near lock
------------------------

With c_ref sized for the five-bit array, the reference at code 64 runs within
0.2% of the sensing ring at slow and xff, and the first CI run of the new ring
(1150458) gave a model agreement of 1.04% at xff and 0.78% at slow, against
0.14% and 0.07% before. In that fit run the sensing ring ran 0.05% slower than
in the runs where the rings were 7% or more apart, so the two rings pulled
each other, and the fit averaged the pulled period into the sensing ring's.
Every fit run now keeps the rings 2.5% or more apart at every corner: the
reference's mid-code run fills the sensing array, the sensing ring is read at
mid-code where the reference runs 9% or more faster, and its slope comes from
runs 50 fF either side of the electrode. ``signoff sim`` of the model bench
gave 0.60% at xff and 0.32% at tt. What is left comes from the fenced array's
deviation from a straight line between knots, up to 0.13 fF at typical
(``make trim_step``), which more knots do not reduce because it follows the
bits of each code, and from a single run's precision of about 1e-4 of a
frequency, which is 0.25% of the beat.

Ring supply start-up and the regulator's integrator
---------------------------------------------------

With ring_ref and ring_ldo feeding the extracted pair from a 1 us supply ramp
(the start bench of the work branch, ``signoff sim`` at tt), vdd_ring stayed
near 0.87 V at 2.4 us. With a 16 kohm and pulsed 150 uA load it came within 1%
of its level only after about 11 us. The integrator's output starts at 0 V and
must reach about 0.4 V before xmc conducts, and its weak-inversion pair slews
at about 0.066 V/us (0.4 uA into 4.5 pF). In weak inversion the slew is
2 pi f_zero n Vt, so scaling the capacitor and the tail together does not help,
and the proportional path alone carries only about 35 uA of pass current. Three
start-up aids were tried on the schematic with a 16 kohm and pulsed load:

=====================================================  ==========================================
change                                                 outcome
=====================================================  ==========================================
integrator tail 4 to 8 times, degenerated by rhigh     level 1.07 to 1.11 V at tt. The output
                                                       mirrors' 1 to 2% error gives an offset
                                                       that grows with tail over gm
floor source on the integrator, comparator boosts up   settled in 1.33 to 2.03 us (averaged over
and down, shunt on vdd_ring                            20 ns), slow the worst. At slow the loop
                                                       bench's operating point did not regulate
timer-held fast integrator and overshoot pull-down     settled in 1.30 to 1.61 us with the load.
                                                       The loop bench's operating point failed
                                                       at slow too, and a slower ramp falls back
                                                       to the integrator's own slew
=====================================================  ==========================================

Both aids also meet ring_ref's start-up overshoot, which drives vdd_ring towards
vdd until the reference settles. The regulator is kept in its first form, whose
loop bench converges at every corner, and the start-up row stays on the pending
list. With the supply stepped on rather than ramped (a transient from zero
with ``uic``), the first form at slow rested at 1.076 V with the integrator's
output at vdd, so it has a second state there; the loop bench checks that each
operating point regulates.

Ring reference overshoot
------------------------

The first ring_ref overshot to 0.95 to 1.01 V near the end of the 1 us ramp and
settled within 1% at 1.25 to 1.78 us. Its kick lets go of the mirror gate only
when vref reaches about 0.4 V, a threshold set by xs_dn, by which time the
gate drive is 40 to 50 mV past its final value. The amplifier then moved the
2 pF mirror gate slowly, and vref's own RC took 0.13 us. The mirror devices
were halved in both dimensions, the vref leg doubled into half the resistor,
and the amplifier made faster to keep its margin. It now settles in 0.99 to
1.22 us, but the overshoot remains 7% at tt, 23% at slow and 18% at xff, and
the line at 125 C rose from 1.37 and 1.60 mV to 2.07 and 2.25 mV. These
figures are from transients of the reference alone, outside signoff.

Pair runs on the regulated rail
-------------------------------

At the operating point the kick holds one node of each ring against its rppd,
and the rings drew about 96 uA more there than when running at typical. Started
from that point, the regulated rail rose by 60 mV during a 140 ns pair run,
because the integrator follows in microseconds. A current equal to that excess,
measured on a rail held at the regulator's own level and fed in at the
operating point only, held vdd_ring within 1.026 to 1.030 V over the run.
The operating point of the macro with the reference and regulator did not
converge, though, at fast, at 1.08 V and on several mismatch samples, whether
with nodesets on every node of both blocks, with self-heating off in the npn,
with other rshunt and gmin options or with ngspice's optran. The transient that
ngspice falls back to returned unsettled states, such as 0.85 V. dhacf
therefore still joins the rings' supply to vdd, and the ring supply is run on
the pair in a bench of its own, from a supply ramp.

Loop bench operating point
--------------------------

With the reference feeding the regulator in the loop bench, the operating point
at slow rested with vdd_ring at vdd and the phase-margin runs at 150 uA found
no crossing. Each block converges on a supply of its own, so the bench solves
them apart, counts the quiescent current from both, switches the reference off
for the AC runs and checks at every load that the operating point regulates.
