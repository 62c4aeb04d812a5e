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
                └── trim_array   └── tap_buffer ── sense_clk        ▼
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
trim_sense[6:0]     in         static trim of the sensing array, held at 1000000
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

Each ring's loaded node carries a seven-bit array of 127 switched 1.15 um
cap_cmim units. A bit k switches 2^k units. The sensing array is held at
mid-code, 1000000, so both loaded nodes carry the same array, and the reference
array is trimmed. The array is monotonic but is not a sum of fixed bit weights,
because an open unit couples to the plates of its neighbours and bit 6 fills a
checkerboard. A code below 64 adds about 1.5 fF of reference node a step, and a
code above 64 about 1.2 fF. The table gives the capacitance that the array adds
over code 0, as the model fitted it on the extracted core.

.. characteristics-array begin

Made by ``python3 -m dhacf.plots`` from the model run at tt of CI run of .ci/run at 2f0246d.

====  ==================
code  capacitance (fF)
====  ==================
0     0.0
32    49.2
64    97.2
96    134.7
127   171.0
====  ==================

.. characteristics-array end

The trim procedure picked these reference codes in the CI run of ``.ci/run``
at 2f0246d, on the extracted core. The nominal code is the chain bench's, and
the range is the trim bench's over 10 fixed-seed mismatch samples.

======  ============  =====================
corner  nominal code  mismatch samples
======  ============  =====================
tt      61
slow    43            35 to 54
fast    87            76 to 100
xff     44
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
(f_ref - f_s)/f_ref at codes 64 and 96 of ``trim_ref``, interpolates the code
for a ratio of 0.04, measures that code and its neighbours, steps again with
the local slope where the curve bows, and keeps the code nearest 0.04. It then
steps the electrode by 4 fF at that code and reports the residual and the
offset before trim in electrode femtofarads, and ``gate_cycles`` as the
reference frequency times 1 ms, which it refuses above 262,143.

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

Made by ``python3 -m dhacf.plots`` from CI run of .ci/run at 2f0246d.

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
     - 0.00989
     - 0.00989
     - 0.00989
     - %
     - at most 1
     - met
     - tt
     - extracted core
   * - beat at the Schmitt output against f_ref - f_s, trimmed, 330 fF electrode
     - 0.00989
     - 0.00989
     - 0.204
     - %
     - at most 1
     - met
     - tt, slow, fast, xff, xss
     - extracted core
   * - both rings swing rail to rail, from the start of a 1 us supply ramp
     - 0.891
     - 0.907
     - 0.935
     - us
     - at most 2
     - met
     - tt, slow, fast, xff, xss
     - extracted core
   * - beat change for a 4 fF step on the sensing electrode, trimmed
     - 48
     - 
     - 84.9
     - kHz/fF
     - at least 40
     - met
     - tt, slow, fast, xff, xss
     - extracted core
   * - beat-to-reference ratio moves from 1.08 to 1.32 V
     - 1.35
     - 1.37
     - 1.76
     - %
     - at most 3
     - met
     - tt, slow, fast, xff, xss
     - extracted core
   * - beat shift with 50 mV square ripple at 20 MHz on the supply
     - 0.475
     - 0.475
     - 0.475
     - %
     - at most 5
     - met
     - tt
     - extracted core
   * - residual after trim, electrode-equivalent, fixed-seed mismatch
     - 0.0356
     - 
     - 0.945
     - fF
     - at most 1
     - met
     - slow, fast, 20 samples
     - extracted core
   * - offset before trim, electrode-equivalent, reported
     - 14
     - 
     - 51.1
     - fF
     - reported
     - reported
     - slow, fast, 20 samples
     - extracted core
   * - 3-sigma resolution over the 1 ms gate, quantization included, model
     - 15.6
     - 20
     - 25.1
     - aF
     - at most 200
     - met
     - tt, slow, fast, xff, xss
     - model
   * - supply power of the whole chain, trimmed
     - 0.142
     - 0.142
     - 0.142
     - mW
     - at most 0.3
     - met
     - tt
     - extracted core
   * - model beat frequency against the transistors at the same corner
     - 0.0052
     - 0.0052
     - 0.237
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
     - 8.03
     - 8.89
     - 9.68
     - %
     - at most 5 (stretch)
     - missed, stretch
     - tt, slow, fast, xff, xss
     - extracted core
   * - supply_ratio on fixed-seed mismatch samples, each trimmed at its own corner
     - 0.191
     - 
     - 3.64
     - %
     - at most 3
     - open
     - slow, fast, 10 samples
     - extracted core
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

The model bench prints more figures at each corner, fitted on the extracted
core and checked against a transistor run at the code that the model picks.

.. characteristics-model begin

Made by ``python3 -m dhacf.plots`` from the model runs of CI run of .ci/run at 2f0246d.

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
     - 61
     - 43
     - 87
     - 44
     - 87
   * - reference frequency at that code, transistors
     - MHz
     - 56.2
     - 43.1
     - 67.8
     - 58
     - 53.1
   * - beat at that code, transistors
     - kHz
     - 2.2e+03
     - 1.75e+03
     - 2.69e+03
     - 2.28e+03
     - 2.1e+03
   * - beat at that code, model
     - kHz
     - 2.2e+03
     - 1.75e+03
     - 2.69e+03
     - 2.28e+03
     - 2.11e+03
   * - sensitivity at 330 fF, model
     - kHz/fF
     - 64.8
     - 50.9
     - 75.7
     - 68.3
     - 58.5
   * - sensing period slope k
     - ps/fF
     - 22.2
     - 29.7
     - 17.9
     - 22
     - 22.5
   * - period jitter, sensing ring, estimate
     - ps rms
     - 2.17
     - 2.15
     - 3.03
     - 1.99
     - 2.58
   * - period jitter, reference ring, estimate
     - ps rms
     - 2.11
     - 2.15
     - 2.79
     - 2
     - 2.41
   * - reference phase noise at 1 MHz, estimate
     - dBc/Hz
     - -121
     - -125
     - -116
     - -122
     - -120
   * - stage-1 upper trip point
     - V
     - 0.766
     - 0.711
     - 0.811
     - 0.846
     - 0.683
   * - stage-1 lower trip point
     - V
     - 0.318
     - 0.296
     - 0.346
     - 0.342
     - 0.294

.. characteristics-model end

The jitter and phase noise are estimates. ngspice has no periodic noise
analysis, so the model takes stage 1's own noise from ``.noise`` on the
schematic stage biased at each trip point with the loop opened, adds the
loaded node's kT/C, and divides by the node's slope at that trip point in a
run of the extracted core. The phase noise follows from L(df) = f0³·σ_T²/df²,
the ring-oscillator relation for white noise. The resolution is three times the
standard deviation of the count's error over 20 back-to-back 1 ms gates of the
model with this jitter, with the electrode stepped by a twentieth of a count
after each gate so that quantization is included, converted with the model's
own sensitivity.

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

ro_pair is 161.0 x 61.4 um (9878 um²), DRC clean in the kit's deck and matched
by LVS (``signoff run signoff/ro_pair.toml``). The rings sit in the middle with
their four tap buffers, each ring's trim array on its outer side, and c_ref's
two halves beside the reference array. Ports are labels on metal at the
block's edges. The beat recovery and the counter are not drawn yet.
