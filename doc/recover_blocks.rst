Beat recovery
=============

The beat is recovered by three blocks in series. ``tg_mixer`` passes the
sensing ring's buffered tap to its output while the reference tap is high and
the inverted sensing tap while it is low, so the output is the exclusive-NOR
of the two rings. The output is driven at every instant and its residue sits
at twice the reference frequency. ``rc_lowpass`` turns the pulse train into a
triangle at the beat frequency, and ``schmitt`` squares the triangle for the
counter.

Ports
-----

Every block has ``vdd`` and ``vss`` as its last two ports.

============  ===========================  ==========================================
block         ports                        function
============  ===========================  ==========================================
tg_mixer      in, in_b, clk, clk_b, out    ``in`` while ``clk`` is high, ``in_b``
                                           while ``clk_b`` is high
rc_lowpass    in, out                      three rhigh and cap_cmim sections
schmitt       in, out                      six-transistor trigger, output inverter
============  ===========================  ==========================================

In the macro, ``in`` and ``in_b`` are ``sense`` and ``sense_b``, and ``clk``
and ``clk_b`` are ``ref`` and ``ref_b``. The rhigh body terminal is tied to
``vss``, and ``vdd`` of ``rc_lowpass`` is unused.

Low-pass filter
---------------

Each section is roughly four times the impedance of the one before it, so the
three poles stay close together. The last capacitor is the Schmitt trigger's
input, about 15 fF of gate, together with the resistor's own capacitance.
rhigh of 0.5 um drawn width gives about 1620 ohm per drawn square at typical,
because its effective width is 0.42 um.

=======  ==================  ==============
section  resistor            capacitor
=======  ==================  ==============
1        18.5 um, 60 kohm    9 x 9 um, 123 fF
2        72 um, 233 kohm     3.1 x 3.1 um, 16 fF
3        133 um, 430 kohm    Schmitt gates
=======  ==================  ==============

The filter uses 447 squares of rhigh and 139 fF of cap_cmim. The first
resistor sets the current drawn from the tap buffers, about VDD²/(6·R1)
averaged over a beat period.

Schmitt trigger
---------------

The thresholds were taken from a slow ramp up and down on the input, with
5 fF on the output. The weak, long pmos feedback device keeps the hysteresis
within 0.234 to 0.276 VDD over all corners, where a symmetric sizing spread
from 0.18 to 0.31 VDD.

=============================  ==========  ==========  ==========
transistor corner              upper/VDD   lower/VDD   hysteresis
=============================  ==========  ==========  ==========
tt, 1.2 V, 27 C                0.623       0.369       0.254
ss, 1.08 V, -40 C (slow)       0.662       0.386       0.276
ff, 1.32 V, 125 C (fast)       0.585       0.351       0.234
ss, 1.08 V, 125 C (xss)        0.614       0.370       0.243
ff, 1.32 V, -40 C (xff)        0.623       0.363       0.260
=============================  ==========  ==========  ==========

When the trigger switches, its internal node couples back into the filter
output through the gate-drain capacitance of the stacked devices and moves it
by about 0.07 VDD against the direction of the input. The kick is well inside
the hysteresis, but it must be kept out of ripple measurements.

Block bench
-----------

The recover bench drives the mixer from pulse sources through pairs of
inverters sized like a tap buffer's output stage (2/4 um), with 4 fF of
routing on each tap, and loads the trigger with 5 fF and a minimum inverter.
Four unloaded copies of the drivers run on their own supply. Their current is
subtracted from that of the loaded drivers, which leaves the current that the
mixer and filter draw from the tap buffers. The parameters ``fref`` and
``ratio`` set the reference frequency and the beat ratio. The run lasts ten
beat periods, and every figure is taken over the last eight.

==================  ==================================================
figure              meaning
==================  ==================================================
edges_per_beat      trigger output edges per beat period, must be 2
beat_period_ns      mean of seven periods between rising output edges
beat_error_pct      that period against 1/(f_ref - f_s) of the sources
ripple_rel          residue at the trigger input, peak to peak over one
                    ripple period at mid-rail on the rising slope, in VDD
swing_rel           peak to peak at the trigger input less the ripple, in VDD
filtered_min_rel,   extremes at the trigger input, in VDD, to compare with
filtered_max_rel    the thresholds above
power_uw            blocks' supply plus the mixer's load on the tap buffers
==================  ==================================================

The deck ends its control block with ``quit``, because ngspice in batch mode
otherwise runs the transient a second time.

Results
-------

The following runs used the schematic with estimated wire loads. Transistor
corners are those of the kit, and xss and xff pair them with the opposite
passive corners (bcs and wcs).

=========  =====  =====  =====  ======  ======  =====  ===========  =====  ====
condition  f_ref  ratio  edges  error   ripple  swing  input range  power  s/us
           MHz           /beat  %       /VDD    /VDD   /VDD         uW
=========  =====  =====  =====  ======  ======  =====  ===========  =====  ====
tt         55     0.04   2      -0.001  0.008   0.829  0.058-0.935  8.9    7.3
tt         55     0.055  2      -0.022  0.007   0.776  0.083-0.909  9.1    7.6
slow       40     0.055  2      -0.013  0.005   0.743  0.089-0.903  5.0    5.8
slow       40     0.01   2      0.000   0.006   0.882  0.015-0.984  4.7    4.8
fast       100    0.055  2      0.021   0.006   0.770  0.097-0.902  16.8   9.8
fast       100    0.01   2      0.000   0.007   0.924  0.016-0.982  15.6   9.4
xff        140    0.055  2      -0.025  0.000   0.303  0.341-0.660  24.5   17.3
xff        140    0.04   2      0.004   0.000   0.445  0.266-0.731  20.7   16.0
xss        36     0.04   2      0.000   0.097   0.831  0.011-0.986  6.3    5.7
xss        36     0.01   2      0.000   0.088   0.856  0.003-0.996  6.1    5.2
=========  =====  =====  =====  ======  ======  =====  ===========  =====  ====

The last column is wall time per simulated microsecond with two runs sharing
the machine. The time grows with the reference frequency, because every clock
edge is resolved.

The plain three-section filter holds both crossings, so the switched-capacitor
first section of the Architecture (section Mixer, low-pass and Schmitt
trigger) was not tried. The margins are thin. At xss the ripple is 0.097 VDD
against half the hysteresis, 0.12 VDD, and a sliding-window analysis of the
same run gives 0.10 to 0.105 VDD at any level. At xff with full-scale beat the
trigger input spans 0.341 to 0.660 VDD against thresholds of 0.363 and
0.623 VDD, so 0.022 VDD (29 mV) is left on the low side. Scaling all three
resistors by 0.85 moves the xss ripple to 0.105 VDD, and leaving them 10%
longer leaves only 0.007 VDD at xff. Threshold mismatch of the trigger was not
simulated.

The reference frequencies of the block runs above were taken from the plan,
which expected a transistor-limited ring. The ring as built charges its loaded
node through rppd, whose spread and temperature coefficient are far smaller
than rhigh's, so the filter's corner does not follow the ring. In the whole
chain the reference runs at 57.2 MHz at xff and 53.2 MHz at xss, where the
filter's time constant is longest and shortest, and at 61.3 MHz at ff, 1.08 V,
125 C with bcs passives. All three lie inside the span of the block runs
above, which held down to 36 MHz with the fastest filter and up to 140 MHz
with the slowest. The chain bench gives two edges per beat period at tt, slow,
fast, xff and xss in CI and at ff, 1.08 V, 125 C in ``make crossings``. The
block runs were made before the trigger's internal nodes got their wire loads
(see the design failures), and they were not repeated.
