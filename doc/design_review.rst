Design review
=============

The plan was reviewed before design work, and a second review added three
cases later. Both worked by reading and ran no simulation. The tables below
give each finding in short, the fix as built, the test or run that covers it,
and what has been run for it so far. Figures are from the schematic with
estimated wire loads. A run named "sim" is one ``signoff sim`` of one bench at
one corner, and "CI" is ``signoff run`` of the whole configuration as the
README's test command calls it.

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
       through 6.5 squares of rhigh.
     - the sensitivity row, whose 125 C point at the slow corner is this
       condition; the sense bench prints the slope of period against load
     - sim sense at slow, 125 C: S = 53.4 kHz/fF at f_s = 45.6 MHz, period
       slope 25.8 ps/fF. With the sensing node estimated at 615 fF (330 fF
       electrode, about 250 fF of array at mid-code from the AC run of
       ``make trim_step`` scaled to wcs, 5 fF of wiring, about 30 fF of
       stage-1 gate), a = 25.8 ps/fF x 615 fF / 21.9 ns, about 0.72, short
       of the plan's 0.8. At -40 C the same estimate gives 0.80, and S is
       42.0 kHz/fF, the lowest of all corners.
   * - DR2
     - Supply ratio at the slow corner, from gate capacitance of stages 1
       and 2 that grows with supply.
     - The period is set by the rhigh charge between the trip points. The
       feedback pair and stage 2 are long devices. Stage 1 uses 0.5 and
       1 um channels and stage 2 0.26 um, where the plan asked for one
       channel length.
     - the supply_ratio row at every corner
     - sim supply at every corner: 1.63% at tt, 1.15% at slow, 2.58% at
       fast, 1.54% at xff and 2.61% at xss (limit 3%).
   * - DR3
     - The 1 ms gate at the fastest reference overflows a 16-bit
       gate_cycles.
     - The trim procedure reports gate_cycles and refuses a value that does
       not fit in 18 bits.
     - a logic-bench case at 140 MHz; a trim-procedure test with a value
       that is too large
     - The trim-procedure test runs in the unit tests. The logic is not
       built, so the logic-bench case has not been run.
   * - DR4
     - Chain function at the crossings of transistor and passive corners.
     - Exclusive-NOR mixer of two transmission gates, three rhigh and
       cap_cmim sections, hysteresis 0.23 to 0.28 VDD.
     - the chain bench at both crossings
     - sim chain at xff and xss: two output edges per beat period, beat
       error 0.021% and 0.030%.
   * - DR5
     - Trim range at the fast corner.
     - Seven bits, c_ref sized for a ratio of 0.04 near code 64 at typical.
     - the trim_residual row at slow and fast over 10 samples, printing the
       chosen code
     - sim trim, 10 samples each: codes 37 to 64 at slow and 76 to 103 at
       fast, all within 8 to 119.
   * - DR6
     - Residual after trim at the slow corner.
     - Unit switches carry the junction of an unshared drain, so an open
       unit leaves about 1.4 fF.
     - the trim_residual row, printing the step beside each residual
     - sim trim, 10 samples each: steps of 1.65 to 1.82 fF at slow and
       1.34 to 1.56 fF at fast beside residuals of at most 0.68 and
       0.57 fF (limit 1 fF). The step exceeds the budget's 1.6 fF at slow.
   * - DR7
     - The trim unit as drawn by the generator's defaults.
     - The 1.15 x 1.15 um unit from the kit's generator with ``wmin`` and
       ``lmin`` passed.
     - the trim unit probe (``make trim_probe``); DRC and LVS of ro_pair
       later
     - The probe passes, see below. ro_pair is not drawn yet.
   * - DR8
     - Ripple harmonics near a typical f_ref of 50 or 60 MHz.
     - f_ref and f_s at typical stay 3% or more away from 50, 60 and
       70 MHz.
     - the ripple row; a make target that steps the trim code at typical
     - sim chain at tt: f_ref 54.35 MHz and f_s 52.19 MHz, 8.7% and 4.4%
       above 50 MHz and 9.4% and 13.0% below 60 MHz. sim ripple at tt:
       0.66% beat shift (limit 5%). The make target that steps the trim
       code is not built and stands on the pending list.

Cases of the second review
--------------------------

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
     - The supply bench on fixed-seed mismatch samples. A run that turned
       the mismatch of one device group off at a time showed that most of
       the shift came from the short stage-1 feedback pair. Making it long
       and stage 2 longer cut the worst sample at the slow corner from
       11.0% to 4.5%.
     - The case held. The row supply_ratio_mismatch (5 samples at slow and
       fast) is kept in the configuration and is still open. sim supply, 5 samples:
       at most 4.48% at slow and 4.64% at fast. The nominal row
       supply_ratio is met at every corner (DR2).
   * - 2
     - The loaded-stage share of 0.8 is out of reach because the loaded node
       turns back before the rail.
     - The plain ring was simulated in the first cut, then stage 1 became
       a Schmitt inverter.
     - The case held for the plain ring and was fixed. S meets 40 kHz/fF at every corner, lowest 42.0 kHz/fF at slow and
       -40 C, with a estimated at 0.72 to 0.80 at the slow corner (DR1).
   * - 3
     - The crossing runs that decide the low-pass filter miss its two worst
       conditions.
     - The crossings ff, 1.32 V, -40 C, wcs (xff) and ss, 1.08 V, 125 C, bcs
       (xss) are corners of the configuration, so every row without its own
       corner list, the chain included, runs there.
     - The case does not hold for this design. The ring period is set by
       rhigh and cap_cmim like the filter corner, so f_ref follows the
       filter. sim chain: f_ref is 43.8 MHz at xff and 70.1 MHz at xss, and the
       chain gives two edges per beat period at both, with beat errors of
       0.021% and 0.030%.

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
larger units is not needed. trim_array uses 0.24 fF from the top plate and
0.14 fF between the plates per unit, as extracted, and 0.5 fF for the bottom
plate with its route to the switch, of which the route's 0.2 fF is an
estimate.
