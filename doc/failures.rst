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
stage 3 drives the node through a series rhigh.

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

Chain runs stopped on a timestep too small
------------------------------------------

The chain deck stopped with a timestep too small at ``vdd`` at about 0.5 us at
typical, 0.19 us at fast and 4.6 us at xff, while the ring pair alone always
ran. The point of failure moved with the step limit and the run length, and it
fell on a snap of a Schmitt loop. Those loops had internal nodes with no
capacitance beyond the devices' own. Raising ``itl4`` or halving the step limit
did not help. Two changes ran every failing deck to its end: estimated wire
loads on the internal nodes of both Schmitt circuits (0.5 to 1 fF), and
``trtol=1`` in the chain deck, which costs about a fifth more time. Both are
kept, with ``abstol=1e-10 vntol=1e-5 rshunt=1e12`` besides ``method=gear
reltol=1e-4``.

Merged trim switches changed the step
-------------------------------------

A switch per unit capacitor (127 devices an array) made each pair run about
three times slower, so each bit got one switch of 2^k fingers. The shared
drains of the fingers left less junction on the open bottom plate, and the
step grew from 1.39 fF at the least bit to 2.05 fF at the major carry
(AC run of benches/trim_step.sp, typical). The switches now carry the junction
area and perimeter of 2^k unshared drains, which brings the major carry to
1.86 fF and the mean step to 1.46 fF. The step still exceeds the budget's
1.6 fF at the major carries.

Trim unit generator
-------------------

With its default contact inset, Magic's cap_cmim generator writes no Vmim on a
1.15 um plate, so the top plate is left unconnected. One 0.42 um via needs
0.36 um of MIM around it. The probe passes ``cap_surround 0``, which leaves one
centred Vmim. Magic also exits with 0 after a script error, so the probe target
removes its build folder first and a failed probe stops at DRC on the missing
GDS.
