dhacf capacitance-to-frequency macro
=====================================

dhacf turns the capacitance of an exposed particulate-matter electrode into a
count, on IHP SG13G2 with sg13_lv devices and one supply of 1.08 to 1.32 V. Two
matched three-stage ring oscillators run side by side. The sensing ring's
loaded node carries the electrode and the reference ring's carries a cap_cmim,
so the reference runs about 4% faster. A transmission-gate mixer, a three-section
rhigh/cap_cmim low-pass and a Schmitt trigger recover the difference frequency,
the beat. The counter ``dhacf_counter`` opens a gate of ``gate_cycles``
reference cycles, 1 ms when set from the reference frequency, and counts the
beat's rising edges in it. The count is the beat-to-reference ratio times the
gate length in reference cycles, so supply and process cancel to first order,
and a particle that settles on the electrode raises it.

.. code-block:: text

                      ro_pair (drawn core)
    electrode ──┬── ring_osc S ──┬── tap_buffer ── sense, sense_b ──┐
                └── sense_array  └── tap_buffer ── sense_clk        ▼
                    (trim_sense)                              tg_mixer ── rc_lowpass ── schmitt ── beat
    c_ref ──────┬── ring_osc R ──┬── tap_buffer ── ref, ref_b ──────┘                              │
                └── trim_array   └── tap_buffer ── ref_clk ─────────────────────────┐              │
                    (trim_ref)                                                      ▼              ▼
                                                                  dhacf_counter (clk)      (beat)
                                                                  ── count[15:0], count_valid

Each ring's first stage is a Schmitt inverter whose input is the loaded node,
and its third stage charges that node through an rppd resistor. The node swings
between the two trip points, so the period is T = T0 + k·C, set mostly by the
resistor and the node capacitance C. The beat moves by k/T_s² for each farad
on the electrode.

Pins
----

Analog macro, ``dhacf`` (SPICE subcircuit ``circuit/dhacf.spice``):

==================  =========  ===============================================
pin                 direction  function
==================  =========  ===============================================
electrode           inout      exposed electrode, 330 fF nominal, off chip
trim_sense[4:0]     in         static trim of the sensing array, held at 10000
trim_ref[6:0]       in         static trim of the reference array, set by the trim procedure
beat                out        squared beat, to ``dhacf_counter``
ref_clk             out        reference ring, buffered, clock of ``dhacf_counter``
sense_clk           out        sensing ring, buffered, for the trim procedure
vdd, vss            supply     1.08 to 1.32 V
==================  =========  ===============================================

Counter, ``dhacf_counter`` (``rtl/dhacf_counter.sv``):

==================  =========  ===============================================
pin                 direction  function
==================  =========  ===============================================
clk                 in         ``ref_clk``
rst_n               in         reset, asserted asynchronously, active low
beat                in         ``beat``, asynchronous, synchronised inside
gate_cycles[17:0]   in         gate length in ``clk`` cycles, static, 1 to 262,143
count[15:0]         out        beat rises in the last gate, saturating at 65,535
count_valid         out        one ``clk`` cycle high with each new ``count``
==================  =========  ===============================================

Trim codes
----------

The reference ring's loaded node carries a seven-bit array of 127 switched
1.15 um cap_cmim units, and the sensing ring's a five-bit array of 31 of the
same units. A bit k switches 2^k units. The reference array is trimmed, and the
sensing array is held at mid-code, 10000, where its 31 units span 40.2 fF at
typical, 6% of the electrode either way, for the array product's channel trim.
Every bottom plate of the reference array is fenced by vss Metal5, so an open
unit's residue does not depend on its neighbours and the steps are even:
0.89 to 1.07 fF at typical, 1.02 to 1.20 fF with wcs capacitors and 0.77 to
0.93 fF with bcs (``make trim_step`` on the extracted array). The sensing
array is not fenced, and its steps are 1.13 to 1.65 fF at typical. The table
gives the capacitance that the reference array adds over code 0, as the model
fitted it on the extracted core, and the sensing array's step.

.. characteristics-array begin

Made by ``python3 -m dhacf.plots`` from the model run at tt of CI run of .ci/run at ebe21f7, the reference array against code 0.

=============  ==================
trim_ref code  capacitance (fF)
=============  ==================
0              0.0
32             34.1
64             67.7
96             99.8
127            130.5
=============  ==================

.. characteristics-array end

The trim procedure picked these reference codes in the CI run of ``.ci/run``
at 3ac1e8b, on the extracted core. The nominal code is the chain bench's, and
the range is the trim bench's over 10 fixed-seed mismatch samples. The step
between the chosen code and the nearest other code measured was 1.17 to 1.27 fF
of electrode at slow and 0.90 to 1.00 fF at fast.

======  ============  =====================
corner  nominal code  mismatch samples
======  ============  =====================
tt      63
slow    44            42 to 49
fast    88            85 to 92
xff     45
xss     87
======  ============  =====================

Operation
---------

After power-up both rings start by themselves (the startup row). The reference
array is set by the trim procedure below, and ``gate_cycles`` is set to the
reference frequency times 1 ms. While ``rst_n`` is low every output of the
counter is 0. After ``rst_n`` rises, a two-flop synchroniser releases the
counter, and a short first gate, which only opens the counting and gives no
count, ends once the beat synchroniser holds real samples. From then on gates of exactly ``gate_cycles`` cycles follow back
to back, and at the end of each gate ``count`` is loaded and ``count_valid`` is
high for one cycle, ``gate_cycles`` + 5 cycles after release for the first one.
A beat rise is counted in the gate in which its synchronised sample arrives,
two or three cycles after the rise, and no rise is lost or counted twice
between gates. A count of 65,535 holds until the gate ends.

``gate_cycles`` is taken at each gate's end, so a change takes effect with the
next gate. It must be changed only while ``rst_n`` is low, because the flow
does not time its hold path.

Only nine flops see every ``ref_clk`` edge: the reset and beat synchronisers,
the beat edge detector, a three-bit prescaler of the gate timer and
``count_valid``. The upper fifteen timer bits, the beat counter and the count
register are clocked through the kit's clock gate ``sg13g2_lgcp_1``, when the
prescaler is at zero, on a beat rise or gate end, and at a gate end.

Trim procedure
--------------

The production procedure (``dhacf/trim.py``) measures ``ref_clk`` and
``sense_clk`` with the macro's own loads. It reads the beat-to-reference ratio
(f_ref - f_s)/f_ref at code 64 of ``trim_ref`` and takes a first guess from
the drawn array's slope, about 1.8e-3 a code below 64, where the slow corner
trims, and 1.4e-3 above, where the fast corner trims. It
then measures the code that a secant through the two codes nearest 0.04 points
to, until that code has been measured. The nearest code is kept once the ratio
there lies within a third of a step of 0.04, because no step of the drawn array
is under two thirds of the mean step about it, and otherwise once its
neighbour on the other side of 0.04 has been measured too. This takes three
measurements at most conditions and four at the rest. It then steps the
electrode by 4 fF at that code and reports the residual and the offset before
trim in electrode femtofarads, the step between the chosen code and the
nearest other code measured, and ``gate_cycles`` as the reference frequency
times 1 ms, which it refuses above 262,143.

Electrical characteristics
--------------------------

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), fast
(ff, 1.32 V, 125 C, bcs passives), xff (ff, 1.32 V, -40 C, wcs) and xss (ss,
1.08 V, 125 C, bcs). Every analog row is simulated on the extracted core
(ro_pair as drawn, with the mixer, low-pass and Schmitt trigger as schematics
with estimated wire loads) after a trim at its own condition, with a 330 fF
electrode. The model rows come from the real-number model fitted at the same
corner from runs of the extracted core. The counter rows come from Icarus and
from the stock OpenROAD flow. Min, typical and max are over the corners that
each row runs at.

.. characteristics begin

Made by ``python3 -m dhacf.plots`` from CI run of .ci/run at ebe21f7.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
     - limit
     - status
     - corners
     - source
   * - beat at the Schmitt output against f_ref - f_s, trimmed, 330 fF electrode
     - 0.0328
     - 0.0328
     - 0.0328
     - %
     - at most 1
     - met
     - tt
     - extracted core
   * - beat at the Schmitt output against f_ref - f_s, trimmed, 330 fF electrode
     - 0.00855
     - 0.0328
     - 0.152
     - %
     - at most 1
     - met
     - tt, slow, fast, xff, xss
     - extracted core
   * - both rings swing rail to rail, from the start of a 1 us supply ramp
     - 0.896
     - 0.901
     - 0.923
     - us
     - at most 2
     - met
     - tt, slow, fast, xff, xss
     - extracted core
   * - beat change for a 4 fF step on the sensing electrode, trimmed
     - 67.5
     - 
     - 110
     - kHz/fF
     - at least 40
     - met
     - tt, slow, fast, xff, xss
     - extracted core
   * - beat-to-reference ratio moves from 1.08 to 1.32 V
     - 1.31
     - 1.48
     - 2.17
     - %
     - at most 3
     - met
     - tt, slow, fast, xff, xss
     - extracted core
   * - beat shift with 50 mV square ripple at 20 MHz on the supply
     - 0.469
     - 0.469
     - 0.469
     - %
     - at most 5
     - met
     - tt
     - extracted core
   * - residual after trim, electrode-equivalent, fixed-seed mismatch
     - 0.0324
     - 
     - 0.539
     - fF
     - at most 1
     - met
     - slow, fast, 20 samples
     - extracted core
   * - offset before trim, electrode-equivalent, reported
     - 17.8
     - 
     - 27.2
     - fF
     - reported
     - reported
     - slow, fast, 20 samples
     - extracted core
   * - 3-sigma resolution over the 1 ms gate, quantization included, model
     - 65.1
     - 88.5
     - 118
     - aF
     - at most 200
     - met
     - tt, slow, fast, xff, xss
     - model
   * - supply power of the whole chain, trimmed
     - 0.127
     - 0.127
     - 0.127
     - mW
     - at most 0.3
     - met
     - tt
     - extracted core
   * - model beat frequency against the transistors at the same corner
     - 0.149
     - 0.324
     - 0.605
     - %
     - at most 3
     - met
     - tt, slow, fast, xff, xss
     - model against the extracted core
   * - self-checking bench of divider and beat counter around the model
     - 0
     - 0
     - 0
     - 
     - at most 0
     - met
     - tt
     - Icarus
   * - outputs that are unknown after reset
     - 0
     - 0
     - 0
     - 
     - at most 0
     - met
     - tt
     - Icarus
   * - worst setup or hold slack, routed, slow library corner
     - 0.34
     - 0.34
     - 0.34
     - ns
     - at least 0
     - met
     - tt
     - routed counter
   * - worst setup or hold slack, routed, fast library corner
     - 0.11
     - 0.11
     - 0.11
     - ns
     - at least 0
     - met
     - tt
     - routed counter
   * - detailed-routing violations and unrouted nets
     - 0
     - 0
     - 0
     - 
     - at most 0
     - met
     - tt
     - routed counter
   * - beat-to-reference ratio moves from -40 to 125 C
     - 8.32
     - 10.2
     - 11.3
     - %
     - at most 5 (stretch)
     - missed, stretch
     - tt, slow, fast, xff, xss
     - extracted core
   * - supply_ratio on fixed-seed mismatch samples, each trimmed at its own corner
     - 1.12
     - 
     - 4.98
     - %
     - at most 3
     - open
     - slow, fast, 10 samples
     - extracted core
   * - regulator loop, broken at the error amplifier's input, with no load and with 20 to 150 uA, schematic
     - 54.1
     - 58.1
     - 72.6
     - deg
     - at least 45
     - met
     - tt, slow, fast, xff, xss
     - schematic regulator
   * - reference loop, broken at the mirror gate by voltage and current injection, schematic
     - 55.5
     - 68.2
     - 78.4
     - deg
     - at least 45
     - met
     - tt, slow, fast, xff, xss
     - schematic reference
   * - ring_ref and ring_ldo from vdd with no load, schematic
     - 8.11
     - 8.11
     - 8.11
     - uA
     - at most 15
     - met
     - tt
     - schematic reference and regulator
   * - vref within 1% of its final value and vdd_ring of its settled level from the start of a 1 us supply ramp, the extracted pair as load; the level is from a 25 us run with 16 kohm
     - 2.4
     - 2.4
     - 2.4
     - us
     - at most 1.7
     - open
     - tt, slow, fast, xff, xss
     - extracted pair, schematic regulator
   * - both taps swinging across vdd_ring from the start of a 1 us supply ramp, as the start-up row on the regulated rail
     - 0.647
     - 0.824
     - 1
     - us
     - at most 2
     - met
     - tt, slow, fast, xff, xss
     - extracted pair, schematic regulator
   * - vdd_ring at vdd = 1.08 V with 16 kohm for the rings, 25 us from a 1 us ramp
     - 1.03
     - 1.03
     - 1.03
     - V
     - at least 1
     - met
     - tt, slow, fast, xff, xss
     - schematic regulator, resistive load
   * - vdd_ring from vdd = 1.08 to 1.32 V with 16 kohm for the rings, 25 us from a 1 us ramp
     - 1.25
     - 1.93
     - 3.48
     - mV
     - at most 3
     - open
     - tt, slow, fast, xff, xss
     - schematic regulator, resistive load
   * - stage 1's upper trip point as a fraction of the ring supply, schematic
     - 0.611
     - 0.632
     - 0.651
     - 
     - at least 0.55 and at most 0.7
     - met
     - tt, slow, fast, xff, xss
     - schematic ring
   * - stage 1's lower trip point as a fraction of the ring supply, schematic
     - 0.257
     - 0.263
     - 0.272
     - 
     - at least 0.2 and at most 0.32
     - met
     - tt, slow, fast, xff, xss
     - schematic ring
   * - dhacf_counter as routed, typical library, 56.1 MHz reference, 2.2 MHz beat, activity from a simulated 1 ms gate
     - 0.068
     - 0.068
     - 0.068
     - mW
     - reported
     - reported
     - tt
     - routed counter

.. characteristics end

The ripple row is read at the Schmitt output over the three beat periods that
the chain bench counts. The beat wanders under ripple, so the figure depends on
which beat edges the window holds: ``make ripple_steps`` (outside CI, tree of
2f0246d, extracted core, seven-bit sensing array) gave 0.48 to 1.90% at
typical, at five trim codes about the trimmed one.

The table below sets the main figures of the CI run of ``.ci/run`` at 3ac1e8b
beside those of the CI run at 07a3d12, whose sensing ring carried a seven-bit
array held at mid-code, the same as the reference's, on the extracted core of
each.

==========================================  ================  ================
figure, worst over the corners               3ac1e8b           07a3d12
==========================================  ================  ================
sensing node at mid-code                     about 470 fF      about 660 fF
sensitivity, kHz/fF (slow, 125 C)            67.5              47.9
resolution, model with flicker, expected     65 to 118 aF      103 to 188 aF
trim step at slow, electrode                 1.17 to 1.27 fF   1.66 to 1.94 fF
trim residual, 10 samples                    0.54 fF           0.94 fF
supply ratio, 1.08 to 1.32 V                 2.17% (fast)      1.83% (fast)
supply ratio, 5 mismatch samples             4.98% (slow)      3.60% (slow)
ripple, 50 mV at 20 MHz, one 3-beat window   0.47%             1.21%
chain power, typical                         0.127 mW          0.142 mW
model against transistors                    0.60% (xff)       0.255% (xss)
temperature ratio (stretch)                  11.3% (slow)      9.8% (slow)
==========================================  ================  ================

The model bench prints more figures at each corner, fitted on the extracted
core and checked against a transistor run at the code that the model picks.

.. characteristics-model begin

Made by ``python3 -m dhacf.plots`` from the model runs of CI run of .ci/run at ebe21f7.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - tt
     - slow
     - fast
     - xff
     - xss
   * - trim_ref code that the model picks
     - 
     - 63
     - 44
     - 88
     - 45
     - 87
   * - reference frequency at that code, transistors
     - MHz
     - 56.2
     - 44.6
     - 65.7
     - 58.4
     - 52.6
   * - beat at that code, transistors
     - kHz
     - 2.24e+03
     - 1.81e+03
     - 2.6e+03
     - 2.3e+03
     - 2.13e+03
   * - beat at that code, model
     - kHz
     - 2.24e+03
     - 1.82e+03
     - 2.61e+03
     - 2.31e+03
     - 2.13e+03
   * - sensitivity at 330 fF, model
     - kHz/fF
     - 88.2
     - 73
     - 98.3
     - 94.2
     - 78.3
   * - sensing period slope k
     - ps/fF
     - 30.3
     - 39.9
     - 24.7
     - 30
     - 30.7
   * - sensing array step, one code
     - fF
     - 1.17
     - 1.32
     - 1.03
     - 1.33
     - 1.01
   * - stage-1 upper trip point
     - V
     - 0.758
     - 0.703
     - 0.806
     - 0.837
     - 0.676
   * - stage-1 lower trip point
     - V
     - 0.315
     - 0.293
     - 0.342
     - 0.339
     - 0.29
   * - upper trip point flicker at 1 Hz, input-referred, estimate
     - uV/sqrt(Hz)
     - 8.86
     - 7.24
     - 10.8
     - 7.93
     - 10.5
   * - lower trip point flicker at 1 Hz, input-referred, estimate
     - uV/sqrt(Hz)
     - 12
     - 9.48
     - 16.2
     - 11.1
     - 13.7
   * - flicker level h of the sensing ring, S_y = h/f, estimate
     - 
     - 3.66e-10
     - 2.05e-10
     - 6.19e-10
     - 3.42e-10
     - 4.36e-10
   * - flicker level h of the reference ring, S_y = h/f, estimate
     - 
     - 3.57e-10
     - 2.05e-10
     - 5.83e-10
     - 3.41e-10
     - 4.08e-10
   * - Allan deviation of the reference ring at 1 ms, estimate
     - ppm
     - 22.1
     - 17
     - 28.2
     - 21.6
     - 23.7
   * - white period jitter, sensing ring, estimate
     - ps rms
     - 4.33
     - 12.8
     - 3.92
     - 3.36
     - 5.66
   * - white period jitter, reference ring, estimate
     - ps rms
     - 4.21
     - 12.8
     - 3.69
     - 3.36
     - 5.31
   * - reference phase noise at 1 kHz, estimate
     - dBc/Hz
     - -32.5
     - -37
     - -28.7
     - -32.7
     - -32.2
   * - reference phase noise at 1 MHz, estimate
     - dBc/Hz
     - -114
     - -109
     - -112
     - -116
     - -113
   * - Allan deviation of the beat at 1 ms, estimate
     - Hz
     - 1.73e+03
     - 1.03e+03
     - 2.66e+03
     - 1.72e+03
     - 1.78e+03
   * - resolution, flicker alone, expected
     - aF
     - 87.1
     - 62.9
     - 118
     - 82.4
     - 99.2
   * - resolution, quantization alone
     - aF
     - 15.5
     - 15.4
     - 11.8
     - 14.5
     - 16.1
   * - resolution, one seeded record of 20 gates
     - aF
     - 75
     - 59.9
     - 104
     - 70.3
     - 90.3
   * - resolution, expected, all three
     - aF
     - 88.5
     - 65.1
     - 118
     - 83.7
     - 101

.. characteristics-model end

Ring supply
-----------

ring_ref and ring_ldo are built and checked on the extracted pair, but dhacf
still joins the rings' supply to vdd, so no row above other than the ring
supply's own runs the rings on the regulator. The figures below are from the
CI run of .ci/run at ebe21f7, with the reference and regulator as schematics.
The level is the mean over the last microsecond of a 25 us run with 16 kohm
for the rings, and "at 2.4 us" is vdd_ring at the end of the run with the
extracted pair, which has not settled.

=======  =========  ===========  ===========  ===========  ==========  =========  ============  ============
corner   vref (V)   vdd_ring at  vdd_ring at  vdd_ring at  line (mV)   at 2.4 us  regulator     reference
                    1.08 V (V)   1.2 V (V)    1.32 V (V)               (V)        margin (deg)  margin (deg)
=======  =========  ===========  ===========  ===========  ==========  =========  ============  ============
tt       0.7460     1.0279       1.0292       1.0299       1.93        0.872      58.1          68.2
slow     0.7484     1.0298       1.0321       1.0326       2.82        0.742      68.3          61.8
fast     0.7474     1.0270       1.0291       1.0303       3.28        0.938      57.1          76.3
xss      0.7440     1.0257       1.0280       1.0292       3.48        0.896      72.6          78.4
xff      0.7483     1.0314       1.0322       1.0327       1.25        0.763      54.1          55.5
=======  =========  ===========  ===========  ===========  ==========  =========  ============  ============

The quiescent current of both blocks is 8.1 uA at typical. Both rings start
within 0.65 to 1.0 us against vdd_ring, but vdd_ring is still 0.1 to 0.3 V
below its level at 2.4 us, because the regulator's integrator slews at about
0.07 V/us from 0 V. The start-up row, the line at fast and xss, the ripple on
vdd_ring, its rejection of supply ripple at 20 MHz and the rows that need the
rings on the regulator are on the pending list.

Noise and resolution
--------------------

The reading is the beat counted in one gate, and the resolution is three
standard deviations of 20 consecutive readings. Three sources set it: the
count's quantization, white period jitter of each ring, which averages down
over the 40,000 to 70,000 periods of a gate, and flicker noise of the devices
that decide stage 1's trip points, which does not. Flicker gives each ring's
fractional frequency y a spectrum S_y(f) = h/f, whose Allan deviation
sqrt(2 ln2 h) is the same for every gate length, and the two rings wander
independently.

Every noise figure is an estimate. ngspice has no periodic noise analysis, so
the model bench runs ``.noise`` on the schematic stage 1, held open-loop at each
trip point, from 1 Hz to half the reference frequency, and fits the
input-referred spectrum as a white floor and a flicker part, S(f) = A + B/f. A
trip point that moves by one volt moves the period by the inverse of the loaded
node's slope where it arrives there plus the inverse of its slope where the
next swing leaves it, both read from a run of the extracted core at mid-code.
Each ring's S_y is the sum over both trip points of that sensitivity squared
times the spectrum, over the period squared. The white period jitter adds the
loaded node's kT/C to the sampled white floor. At slow the stage's gain falls
from about 150 kHz, the input-referred density rises again towards f_ref/2,
and the fitted floor, and with it the white jitter, reads about five times the
typical one, so it is an upper estimate there. White jitter is a small part of
the resolution at every corner. The rppd resistor's own 1/f
noise was found about a hundredth of the trip points' at 10 Hz at typical
(a scratch ``.noise`` run of the resistor alone) and is left out.

The real-number model carries each ring's white jitter and a seeded flicker
process in its frequency, nine first-order sections from 1 Hz to 10 kHz that
sum to h/f within 3% from 10 Hz to 1 kHz. The resolution row is the expected
spread of 20 gates: the flicker and white parts computed from the model's own
spectrum with the N-sample variance of 20 contiguous gates, and the
quantization from a run of the model without noise, with the electrode
stepped by a twentieth of a count after each gate. One seeded record of 20
gates scatters by about 25% about that value and is printed beside it.

The devices with the largest share of stage 1's output noise at typical are
stage 1's own. xn1 and xn2 lead at the upper trip point and xp2, xp3 and xp1
at the lower, and no tap-buffer device comes among the first three at any
corner of the CI run.

.. characteristics-noise begin

Made by ``python3 -m dhacf.plots`` from the noise runs of the model bench at tt of CI run of .ci/run at ebe21f7, an estimate from .noise.

===========  =========  ==============================================
trip point   frequency  largest devices (share of output noise)
===========  =========  ==============================================
upper        10 Hz      xring.xn1 36%, xring.xn2 34%, xring.xn3 20%
upper        1 MHz      xring.xp1 40%, xring.xn2 34%, xring.xn1 14%
lower        10 Hz      xring.xp2 47%, xring.xp3 25%, xring.xp1 23%
lower        1 MHz      xring.xp2 52%, xring.xn1 20%, xring.xp3 14%
===========  =========  ==============================================

.. characteristics-noise end

The resolution row reads 65 to 118 aF over the five corners in the CI run of
``.ci/run`` at 3ac1e8b (the model's table above), within the 200 aF limit at
each, and flicker alone gives 63 to 118 aF of it. It was 103 to 188 aF with the
seven-bit sensing array (CI run at 07a3d12), because the resolution scales with
the sensing node's capacitance, now about 470 fF against 660 fF, and the weak
stage-1 pair has twice its area. The hot corners are the worst, because stage
1's flicker grows with temperature.

The phase noise of each ring follows from L(f) = f0²·S_y(f)/(2f²). It falls as
1/f³ below the corner where h/f meets the white part and as 1/f² above it.
Close to the carrier, where the estimate passes -10 dBc/Hz, the small-angle
relation no longer holds and the line broadens instead.

.. image:: phase_noise.png

Flicker sets the resolution at every gate length of interest. Its spread is
the same number of attofarads for any gate, while quantization falls as the
gate grows and white jitter as its square root.

.. image:: resolution_vs_gate.png

Curves
------

.. image:: beat_vs_electrode.png

.. image:: sensitivity_vs_temperature.png

.. image:: ratio_vs_code.png

The first and last curves are the model, fitted at each corner on the
extracted core. Sensitivity is the transistor figure of the sense bench at
-40 C and 125 C.

Layout
------

.. image:: ro_pair_layout.png

ro_pair is 167.0 x 61.4 um (10,248 um²), DRC clean in the kit's deck and
matched by LVS (``signoff run signoff/ro_pair.toml``). The rings sit in the
middle with their four tap buffers, mirrored with their loaded-node routes.
The reference array lies on the reference ring's outer side with c_ref's two
halves between them, and the smaller sensing array lies at the same distance
on the other side. Ports are labels on metal at the
block's edges. The beat recovery and the counter are not drawn yet.
