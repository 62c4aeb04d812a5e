Design review
=============

The plan was reviewed before design work. Three cases were raised after the
first circuit landed, a second review of the revised plan added DR9 to DR13,
and the changes made before the core is drawn were reviewed once more (R1 to
R4). The first two reviews worked by reading and ran no simulation. The last
one read the netlists and ran ten short probes of its own. The tables below
give each finding in short, the fix as built, the test or run that covers it,
and what has been run for it so far.

Figures in the tables are from the schematic with estimated wire loads, none
from the model, except where a row says extracted. The last section gives the
same findings on the drawn and extracted core. "CI" is ``signoff run`` of the whole
configuration as the README's test command calls it, here the run of
``.ci/run`` on a clean clone at the commit that built the circuits described
(1754 s, and 1494 s with the same figures after rshunt moved into the
configuration's spice options). "sim" is ``signoff sim`` of one bench, and "crossings" is
``make crossings`` (start, sense, supply and chain at ff, 1.08 V, 125 C with
bcs passives, outside CI).

Findings on the plan
--------------------

The source is the Design review of the dhacf plan, table of findings.

.. list-table::
   :header-rows: 1
   :widths: 6 26 26 20 22

   * - id
     - failing case
     - fix as built
     - test or run
     - run for it so far
   * - DR1
     - Sensitivity at ss, 1.08 V, 125 C, wcs. A large stage 3 loads the
       sensing node and caps the loaded-stage share a near 0.3 to 0.5.
     - Stage 3 is 2/4 um at 0.13 um. Stage 1 is a Schmitt inverter, so the
       loaded node swings between set trip points, and stage 3 charges it
       through 34.6 squares of rppd.
     - the sensitivity row, whose 125 C point at the slow corner is this
       condition; the sense bench prints the slope of period against load
     - CI sense at slow, 125 C: S = 47.2 kHz/fF at f_s = 42.4 MHz, period
       slope 26.3 ps/fF, the lowest of all conditions. With the sensing node
       estimated at 630 fF (330 fF electrode, 266 fF of array at mid-code
       from ``make trim_step`` at wcs, 5 fF of wiring, about 30 fF of
       stage-1 gate), a is about 0.70. At -40 C the same estimate gives
       0.77 and S is 49.8 kHz/fF.
   * - DR2
     - Supply ratio at the slow corner, from gate capacitance of stages 1
       and 2 that grows with supply.
     - The period is set by the rppd charge between the trip points. The
       feedback pair and the stage-1 input devices are long, the stacked
       stage-1 switches and stage 2 are 0.26 um.
     - the supply_ratio row at every corner
     - CI supply: 1.36% at tt, 1.61% at slow, 1.51% at fast, 1.64% at xff
       and 1.29% at xss. Crossings: 2.34% at ff, 1.08 V, 125 C (limit 3%,
       target 2.4%).
   * - DR3
     - The 1 ms gate at the fastest reference overflows a 16-bit
       gate_cycles.
     - The trim procedure reports gate_cycles and refuses a value that does
       not fit in 18 bits.
     - a logic-bench case at 140 MHz; a trim-procedure test with a value
       that is too large
     - The trim-procedure test runs in the unit tests. The logic bench's
       case at 140 MHz with gate_cycles = 140,000 ran in CI and its gate
       lasted 1 ms to one cycle (logic_bench, 0 failures). The fastest
       f_ref is 70.1 MHz (CI sense at fast, -40 C).
   * - DR4
     - Chain function at the crossings of transistor and passive corners.
     - Exclusive-NOR mixer of two transmission gates, three rhigh and
       cap_cmim sections, hysteresis 0.23 to 0.28 VDD. The ring now
       charges through rppd, so the filter's corner no longer follows
       f_ref.
     - the chain bench at both crossings and at ff, 1.08 V, 125 C
     - CI chain: two output edges per beat period at every corner, beat
       error 0.004% at xff (f_ref 57.2 MHz) and 0.018% at xss (53.2 MHz).
       Crossings: 0.011% at 61.3 MHz. These lie well inside the block runs
       of the Beat recovery document, which held at 36 MHz with the
       fastest filter and at 140 MHz with the slowest.
   * - DR5
     - Trim range at the fast corner.
     - Seven bits, c_ref sized for a ratio of 0.04 near code 64 at typical.
     - the trim_residual row at slow and fast over 10 samples, printing the
       chosen code
     - CI trim, 10 samples each: codes 30 to 52 at slow and 76 to 98 at
       fast, all within 8 to 119.
   * - DR6
     - Residual after trim at the slow corner.
     - Unit cells with their own 1.5 um switch. The drain junction keeps
       the step near 1.5 fF of electrode at wcs.
     - the trim_residual row, printing the step beside each residual
     - CI trim, 10 samples each: steps of 1.45 to 1.53 fF at slow and 1.13
       to 1.20 fF at fast, residuals of at most 0.69 and 0.55 fF (limit
       1 fF, target 0.85 fF).
   * - DR7
     - The trim unit as drawn by the generator's defaults.
     - The 1.15 x 1.15 um unit from the kit's generator with ``wmin`` and
       ``lmin`` passed.
     - the trim unit probe (``make trim_probe``); DRC and LVS of ro_pair
     - The probe passes, see below. Every unit of the drawn arrays is this
       cell, and ro_pair is DRC clean and matches LVS in
       ``signoff/ro_pair.toml``.
   * - DR8
     - Ripple harmonics near a typical f_ref of 50 or 60 MHz.
     - f_ref and f_s at typical stay 3% or more away from 50, 60 and
       70 MHz.
     - the ripple row; a make target that steps the trim code at typical
     - CI chain at tt: f_ref 55.87 MHz and f_s 53.61 MHz, 6.9% and 10.7%
       below 60 MHz and 11.7% and 7.2% above 50 MHz. CI ripple at tt:
       0.53% beat shift (limit 5%). The make target that steps the trim
       code is not built and stands on the pending list.

Cases raised after the first circuit
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - case
     - failing case
     - what was run
     - outcome
   * - 1
     - Trim cancels threshold mismatch at one supply only, so real parts
       miss the supply row.
     - The supply bench on fixed-seed mismatch samples, with the mismatch of
       one device group turned off at a time, and later with a one-sigma
       threshold offset on one device at a time (see the design failures).
     - The case holds. CI supply, 5 samples: at most 6.96% at slow and
       4.73% at fast against 3%, while the nominal row supply_ratio is met
       at every corner (DR2). The row supply_ratio_mismatch stays open.
   * - 2
     - The loaded-stage share of 0.8 is out of reach because the loaded node
       turns back before the rail.
     - The plain ring was simulated in the first cut, then stage 1 became
       a Schmitt inverter.
     - The case held for the plain ring and was fixed. S meets 40 kHz/fF at
       every corner, lowest 47.2 kHz/fF at slow and 125 C (DR1).
   * - 3
     - The crossing runs that decide the low-pass filter miss its two worst
       conditions.
     - The crossings ff, 1.32 V, -40 C, wcs (xff) and ss, 1.08 V, 125 C, bcs
       (xss) are corners of the configuration, so every row without its own
       corner list, the chain included, runs there.
     - With rppd in the ring, f_ref is 57.2 MHz at xff and 53.2 MHz at xss,
       and the chain gives two edges per beat period at both (DR4).

Findings on the revised plan
----------------------------

The source is the second table of the Design review of the dhacf plan, from
the review of the Schmitt-first ring, the margin targets and the layout plan.

.. list-table::
   :header-rows: 1
   :widths: 6 26 26 20 22

   * - id
     - failing case
     - fix as built
     - test or run
     - run for it so far
   * - DR9
     - Power at typical with the counter: about 56 flops on ref_clk draw
       75 to 110 uW, and the chain drew 0.237 mW.
     - Stage-1 input and feedback devices at a quarter of their strength,
       same gate area. Chain target 0.2 mW, counter budget 0.08 mW.
     - the power row on the chain; the flow's power report at typical; a
       goal bounding their sum
     - CI chain at tt: 0.142 mW. The routed counter draws 0.068 mW at the
       typical library (flow bench), and the goal over both gives
       0.210 mW (limit 0.3 mW).
   * - DR10
     - The flat extracted ro_pair defines no tap_buffer, so the two clock
       buffers in dhacf would stop the chain, ripple and start decks.
     - All four tap buffers are in ro_pair, two on each ring's tap, with
       the ports sense_clk and ref_clk.
     - the chain, ripple and start benches; the startup fault
     - CI: chain and start at all five corners and ripple at tt ran with the
       buffers in ro_pair, and the planted startup fault was caught. The
       extracted core is not drawn yet.
   * - DR11
     - A shared bottom-plate line per bit adds a load that does not scale
       with the bit, and the step at the major carry grows to about 4 fF.
     - Unit cells, each a capacitor with its own switch and unshared drain,
       gated by its bit.
     - ``make trim_step`` on the extracted array; the trim_residual row on
       the extracted core
     - ``make trim_step`` on the extracted array at typical: every step
       1.000 to 1.575 fF, the largest from code 55 to 56, monotonic, the 63
       to 64 step 1.543 fF at one AC point and 1.562 fF over the full swing.
       The array holds 157.7 fF at code 0, 251.1 fF at code 64 and
       324.2 fF at code 127. The schematic without wire loads gave 1.273 to
       1.287 fF. The steps differ because a unit beside the dummy ring, or
       next to a bit-6 unit in another state, has a different plate residue
       (Design failures, edge units).
   * - DR12
     - CI time with a switch device per trim unit.
     - Run lengths counted in periods, the pair decks shunted (R1).
     - the CI wall time in the README
     - One pair run of 160 ns at tt took 20.9 s on one core with the whole
       macro and a switch per unit, against 3.9 s for ro_pair alone with
       merged switches. The chain ran at about 156 s per simulated
       microsecond with eight runs sharing the cores. CI took 1754 s, then 1494 s. The
       extracted core is not measured yet.
   * - DR13
     - Raising S by raising f puts f_ref or f_s near 60 MHz.
     - S was raised at a fixed typical f by holding the frequency up at
       the cold corner (rppd), and f_ref stays below 58.2 MHz at typical.
     - the sense bench, which prints f_ref, f_s and the period slope at
       every condition; the ripple row; the supply row
     - CI sense, f_ref / f_s in MHz and slope in ps/fF at -40 and 125 C:
       tt 55.65/53.40, 22.96 and 55.41/53.20, 21.38; slow 42.73/41.04,
       29.70 and 44.22/42.43, 26.29; fast 70.11/67.28, 18.79 and
       67.44/64.73, 18.14; xff 57.18/54.89, 22.01 and 55.81/53.58, 21.09;
       xss 52.23/50.16, 25.39 and 53.16/51.01, 22.82. Ripple 0.53% at tt.

Review of the changes before drawing
------------------------------------

The review covered rppd in the ring, the weaker stage 1, the buffers in
ro_pair, the unit-cell arrays and the pair runs through the whole macro.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - CI time at ss and -40 C. Every pair and start run there took 320 to
       400 s against 12 to 25 s elsewhere, so the slow corner alone would
       have cost about four times the CI budget.
     - high
     - ``rshunt=1e12`` in the configuration's [spice] options, so every
       run has it (see the design failures).
     - A 160 ns pair run at slow, -40 C took 17 s with frequencies within
       10 ppm. CI took 1494 s in all.
   * - R2
     - ro_pair now holds rppd and no rhigh, and Magic writes rppd without
       EXTBlock too. A GDS step that patches rhigh only leaves both ring
       resistors unseen by the kit's deck.
     - medium
     - The layout target adds EXTBlock over every rppd and rhigh body, and
       nSD over rhigh.
     - DRC and LVS of ro_pair, with both rppd in the extracted netlist. Not
       drawn yet.
   * - R3
     - The step at slow was 1.65 to 1.69 fF of electrode, so half a step was
       the whole residual target of 0.85 fF, with cap mismatch at the major
       carry still to come.
     - medium
     - The switch was widened from 1 to 1.5 um, which shrinks every step by
       the same factor. The proposed half-weight bit was not needed.
     - CI trim at slow: steps 1.45 to 1.53 fF, residual at most 0.69 fF.
   * - R4
     - At slow, -40 C and code 64 the rings are 0.25% apart and the
       reference pulls the sensing ring by about 26 kHz, so the mid-code
       beat and the trim offset read high by about 1.7%.
     - low
     - None. No binding row runs at mid-code. The trim_offset row at slow
       includes this pull.
     - the trim bench at slow, comparing f_s across codes
   * - none
     - Checked without a fault: the filter window at the three crossings,
       ripple at typical, power with the counter's budget (about 0.23 mW),
       the fastest f_ref against the 7 ns clock, sensitivity and supply
       ratio with wire loads raised as in a drawn core (46.2 kHz/fF and
       about 2.2% at the worst), start-up at slow and the trim range.
     -
     -
     - the review's own probes, ten short runs of the schematic

Fast and hot at low supply
--------------------------

ff, 1.08 V, 125 C with bcs passives is the one crossing of the specification's
ranges that no corner of the configuration covers. ``make crossings`` ran the
start, sense, supply and chain benches there once, on the circuits of the CI
run above. Every row that those benches feed is met, so the case is kept as the
make target and not as a corner of CI.

==========================  ==============================  ==========
bench                       figure                          limit
==========================  ==============================  ==========
start                       both rings started in 0.93 us   2 us
sense, -40 C / 125 C        72.3 / 67.3 kHz/fF              40 kHz/fF
supply                      ratio moves 2.34%               3%
chain                       beat error 0.011%, two edges    1%
                            per beat, 0.137 mW
==========================  ==============================  ==========

The reference runs at 61.3 MHz there (trim code 88). The supply figure is the
largest of all conditions and leaves 0.06% against the margin target of 2.4%.

Trim unit probe
---------------

The trim unit is one cap_cmim of 1.15 x 1.15 um from Magic's kit generator,
with ``wmin`` and ``lmin`` passed and ``cap_surround`` at 0, because the
default inset leaves a plate this small without a Vmim. ``make trim_probe``
writes its GDS, runs the kit's KLayout deck (main and maximal rule sets, one
thread, density rules left out because one unit cannot meet them), extracts it
with ``signoff extract`` and measures the plates in ngspice. The GDS has no
violation, and the extracted netlist matches the schematic. The deck checks
the MIM enclosure of TopVia1 only, so the 0.365 um of MIM around the Vmim
(rule 0.36 um) was read from the GDS. The minimum 1.64 um TopMetal1 over the
plate adds 0.14 fF between the plates, so the unit is 2.31 fF at typical
against 2.17 fF from the kit's formula.

===========================  =========  =========  =========
figure, fF                   cap_bcs    cap_typ    cap_wcs
===========================  =========  =========  =========
cap_cmim model               1.97       2.17       2.37
between plates, extracted    2.11       2.31       2.51
top plate to substrate       0.24       0.24       0.24
bottom plate to substrate    0.30       0.30       0.30
===========================  =========  =========  =========

The wiring capacitances come from one extraction and do not move with the cap
corner. The unit passed both checks, so the fallback to series strings of
larger units is not needed. Until the array was drawn, trim_array used
0.24 fF from the top plate and 0.14 fF between the plates per unit, as
extracted here, and 0.5 fF for the bottom plate with its route to the switch,
of which the route's 0.2 fF was an estimate. The drawn array has no estimated
loads left, and its extraction gives about 2.8 fF of wiring on each bottom
plate in the first, fenced cut and a node that couples 15.4 fF to vss in the
array as built.

The drawn core
--------------

ro_pair is drawn by one Magic script and every row of the configuration now
simulates its extraction, with the beat recovery blocks still schematic. The
figures below are from the CI run of ``.ci/run`` on a clean clone at the commit
that drew the core (2476 s), unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - id
     - run on the extracted core
     - outcome
   * - DR1
     - CI sense at every corner, -40 C and 125 C
     - Lowest S 48.0 kHz/fF at slow and 125 C, 50.2 kHz/fF at slow and
       -40 C, above the extracted target of 42. The extracted devices carry
       no pre-layout diffusion estimate, which gains back more than the
       drawn wiring costs. With the first, fenced array (282.8 fF at code
       64) the same bench gave 44.2 kHz/fF (Design failures).
   * - DR2
     - CI supply at every corner
     - 1.47% at tt, 1.67% at slow, 1.77% at fast, 1.24% at xff and 1.56% at
       xss (limit 3%). Crossings on the extracted core: 2.51% at ff, 1.08 V,
       125 C, above the schematic's 2.4% target and below the limit.
   * - DR4, case 3
     - CI chain at every corner
     - Two edges per beat period at all five corners, beat error at most
       0.23% (fast).
   * - DR6
     - CI trim, 10 samples at slow and at fast
     - Residual at most 0.74 fF at slow and 0.57 fF at fast (target 0.85 fF,
       limit 1 fF). The step at slow is 1.67 to 1.90 fF of electrode, above
       the 1.6 fF budget, because the array's own step reaches 1.575 fF at
       typical where a bit-6 unit is off. Codes 34 to 48 at slow and 75 to
       93 at fast.
   * - DR7
     - ``signoff run signoff/ro_pair.toml``
     - DRC clean in the kit's deck, LVS matches 568 devices and 24 ports,
       SIGNOFF PASS.
   * - DR8
     - CI chain and ripple at tt
     - f_ref 56.10 MHz and f_s 53.91 MHz, 6.5% and 10.2% below 60 MHz and
       12.2% and 7.8% above 50 MHz. Ripple 0.63% (limit 5%).
   * - DR10
     - CI chain, ripple and start; the planted startup fault
     - Every deck ran with the extracted ro_pair, which holds all four tap
       buffers. The startup fault now ties the pair's ring supply port to
       vss in the macro netlist, because a patch of ring_osc.spice no longer
       reaches a simulation that uses the layout. It was caught.
   * - DR11
     - ``make trim_step`` on the extracted array
     - Every step 1.000 to 1.575 fF at typical, monotonic (the finding's
       row above).
   * - DR12
     - CI wall time
     - 2476 s, and 2300 s in a second run, against a budget of 25 minutes, with chain runs cut from eight
       counted beat periods to five. Pair runs could not be cut (README,
       Simulation cost). The overrun stands on the pending list.
   * - case 1
     - CI supply, 5 samples at slow and at fast
     - At most 7.14% at slow and 8.58% at fast against 3%. The row stays
       open.

The model, the counter and the flow
-----------------------------------

The figures below are from the CI run of ``.ci/run`` on a clean clone at
2f0246d (2541 s), which also carries the matched phase split of the tap buffer.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - id
     - run
     - outcome
   * - DR3
     - CI logic bench, the case at 140 MHz with gate_cycles = 140,000
     - The gate lasted 1 ms to one cycle and every count matched the ratio.
       The planted logic fault, a gate one cycle too long, failed 79 checks.
   * - DR8
     - ``make ripple_steps`` at typical on the same tree (outside CI, about
       40 minutes)
     - Beat shift under 50 mV of ripple at 20 MHz, with f_ref moved by the
       trim code: 1.31% at code 45 (57.86 MHz), 1.90% at code 53
       (56.99 MHz), 0.48% at code 61 (56.13 MHz), 0.51% at code 69
       (55.40 MHz) and 0.79% at code 77 (54.76 MHz), all within the 5%
       limit, with f_s at 53.93 MHz.
   * - DR9
     - CI chain power and the flow's power at typical; the goal over both
     - Chain 0.142 mW, counter 0.068 mW with its activity from a simulated
       1 ms gate, sum 0.210 mW (limit 0.3 mW). Nine flops see every edge of
       ref_clk, and the clock tree uses the smallest buffer, because the
       flow's default gave 0.082 mW.
   * - DR12
     - CI wall time
     - 2541 s against a budget of 25 minutes. The model bench, the logic
       bench, the flow and two more planted faults were added, and the
       overrun stands on the pending list.
   * - case 1
     - CI supply, 5 samples at slow and at fast
     - 3.64% at slow and 3.08% at fast against 3%, down from 7.14% and
       8.58% once the tap buffer's phases were matched. The row stays open.

Findings past the specification
-------------------------------

The source is the third table of the Design review of the dhacf plan, from the
review of the flicker-limited resolution, the quieter ring, the regulated ring
supply and the four-electrode array. DR15 and DR18 are built here, DR14 and
DR16 in part, and the others stand open with the part that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - id
     - failing case
     - severity
     - fix as built, or the part that will build it
     - test or run
   * - DR14
     - Sensitivity in the array when each channel's sensing array must also
       carry the process offset: about 41 kHz/fF at slow and 125 C on the
       nominal die, 38.5 to 40 on the worst sample.
     - high
     - Partly built. The five-bit sensing array is in the pair, held at
       10000, and c_ref is sized so that the reference codes at slow and
       fast sit about equally far from 64, so the reference array stays the
       process knob. The sensing node at mid-code fell from about 660 to
       about 470 fF, which lifts the sensitivity at slow and 125 C to
       67.5 kHz/fF. The two-level trim and the array's own sense run come
       with the array.
     - CI sense bench at every corner and temperature (figures below); the
       sense bench on one array channel at the trimmed code of the
       largest-offset sample (not built)
   * - DR15
     - Resolution limited by stage 1's flicker, which grows as 1/V on a
       lower ring supply: about 110 to 195 aF at 1.2 V from the review's
       own estimate, with one seeded record scattering by 25%.
     - high
     - The noise bench runs ``.noise`` at both trip points from 1 Hz to
       f_ref/2 and prints the three largest devices at 10 Hz and 1 MHz.
       The model carries each ring's flicker as nine seeded sections, and
       the resolution row reads the expected spread of 20 gates, with the
       seeded record, the flicker part, the quantization part and the
       beat's Allan deviation printed beside it. The five-bit sensing array
       took about 190 fF off the sensing node and the weak stage-1 pair has
       twice its area. The ring supply stays at vdd until the regulator,
       which must hold it at 1.00 V or more. The regulator's divider sets
       vdd_ring to 29/21 of the reference, about 1.03 V, which leaves about
       50 mV of dropout at vdd = 1.08 V.
     - CI model bench at every corner (figures below)
   * - DR16
     - Start-up with a regulated ring supply: the start bench counts rises
       past 0.9 vdd, which a tap on a 1.00 V rail never reaches.
     - high
     - Partly built. The ring_supply bench runs the extracted pair on
       ring_ref and ring_ldo from a 1 us ramp and measures the taps against
       vdd_ring, and vdd_ring against its settled level within 1%. dhacf
       still joins the rings' supply to vdd, so the start bench of the macro
       keeps measuring against vdd.
     - CI ring_supply bench at every corner (figures below)
   * - DR17
     - Standby of a ring stopped by en, with one Schmitt feedback leg
       conducting from rail to rail in either rest state of the node.
     - high
     - Open, with the array: en opens stage 1's feedback leg, and the
       reference ring gets its own enable.
     - a standby transient at fast with scan low (not built)
   * - DR18
     - CI time: about 339 core-minutes before the array, about twelve hours
       on two cores once the array's rows are added.
     - high
     - ``.ci/run`` prints its own core-minutes. Each bench prints its CPU
       time, and ``make cost`` tabulates a run by bench and corner. Pair
       runs a trim went from five to eight down to three or four, pair runs
       from six periods to five, chain runs from 6.6 beat periods to 4.1,
       the start run stops at 1.3 us once both rings have started, and the
       transient decks solve with KLU. Every row, corner, sample and fault
       is kept.
     - the CI run's printed core-minutes and the cost table in the README

Flicker and the cost of CI
--------------------------

The figures below are from the CI run of ``.ci/run`` on a clean clone at
07a3d12 (1418 s, 178.1 core-minutes).

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - id
     - run
     - outcome
   * - DR15
     - CI model bench at every corner
     - Stage-1 flicker at 1 Hz, input-referred, 8.9 to 12.9 uV/sqrt(Hz) at
       the upper trip point and 10.5 to 19.2 at the lower. Resolution with
       flicker, expected over 20 gates, 137 aF at tt, 103 at slow, 188 at
       fast, 131 at xff and 155 at xss (limit 200 aF, target 140 aF after
       the quieter ring), against 15.6 to 25.1 aF without flicker before.
       The seeded records read 92 to 171 aF. Stage 1's own devices carry
       the largest shares at both trip points.
   * - DR18
     - CI wall time and CPU time, printed by ``.ci/run``
     - 1418 s and 178.1 core-minutes, against 2541 s and about 340
       core-minutes before, with every row, corner, sample and fault kept.
       Earlier whole runs of nearly the same work took 1517 s and 185.8
       core-minutes, and 1439 s and 179.0, and later runs of the same
       simulations 1412 s and 179.3 (cd4106d) and 1508 s and 192.1
       (00c8e48). The wall time is not met with margin and stays on the
       pending list.

The quieter ring
----------------

The figures below are from the CI run of ``.ci/run`` on a clean clone at
3ac1e8b (776 s, 97.1 core-minutes), with the five-bit sensing array, the
fenced reference array and the larger weak stage-1 pair.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - id
     - run
     - outcome
   * - DR14
     - CI sense bench at every corner, -40 and 125 C; ``make wiring`` and
       ``make trim_step``
     - 67.5 kHz/fF at slow and 125 C, the least of all conditions, and 72.8
       to 110 elsewhere (limit 40, target 46), against 47.9 before. The
       sensing node at mid-code is about 470 fF: 330 fF of electrode, 65.9 fF
       of sensing array, 8.3 fF of route and 64 to 72 fF of the ring's own
       load. The sensing array spans 40.2 fF at typical, 6% of the electrode
       either way. At sensing code 31 the node carries about 20 fF more, so
       the sensitivity there is about 7% lower, still above 60 kHz/fF at
       slow and 125 C (an estimate from the model's fit; the array's own run
       is not built).
   * - DR15
     - CI model bench at every corner
     - Stage-1 flicker at 1 Hz, input-referred, 7.2 to 10.8 uV/sqrt(Hz) at
       the upper trip point and 9.5 to 16.2 at the lower, against 8.9 to
       12.9 and 10.5 to 19.2 before. Resolution with flicker, expected over
       20 gates, 89 aF at tt, 65 at slow, 118 at fast, 84 at xff and 101 at
       xss (limit 200 aF, target 140), against 103 to 188 before. The
       seeded records read 60 to 104 aF. xn1, xn2, xp1, xp2 and the feedback
       pair carry the largest shares. The first cut of the ring, with four
       times the feedback pair's area and longer snap devices, was quieter
       still (73 aF at tt) but raised the supply ratio at fast to 3.48%, so
       it was not kept (Design failures).

The ring supply
---------------

The figures below are from the CI run of ``.ci/run`` on a clean clone at
ebe21f7 (1238 s, 132.5 core-minutes), with ring_ref and ring_ldo as schematics
and dhacf still joining the rings' supply to vdd.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - id
     - run
     - outcome
   * - DR15
     - CI ring_supply bench at every corner, the level with 16 kohm for the
       rings after 25 us
     - vdd_ring 1.026 to 1.033 V over the corners at 1.08, 1.2 and 1.32 V,
       1.026 V or more at vdd = 1.08 V (limit 1.00 V). The resolution and
       sensitivity rows still run the rings on vdd, so the cost of the lower
       supply in flicker and sensitivity is not yet measured.
   * - DR16
     - CI ring_supply bench at every corner, the extracted pair from a 1 us
       ramp to 2.4 us
     - Both taps swing across vdd_ring within 0.65 to 1.0 us (limit 2 us),
       and vref settles within 1.05 to 1.17 us. vdd_ring is still 0.1 to
       0.3 V below its level at 2.4 us, so the row of 1.7 us is not met and
       is on the pending list with the start-up aids that were tried.
