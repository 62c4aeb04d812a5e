# dhacf

dhacf is a capacitance-to-frequency macro on IHP SG13G2 for a particulate-matter
sensor. Two matched three-stage ring oscillators run side by side. The sensing
ring's loaded node carries the exposed electrode, and the reference ring's
carries a cap_cmim, so the reference runs about 4% faster. A transmission-gate
mixer clocked by the reference, a three-section rhigh/cap_cmim low-pass and a
Schmitt trigger recover the beat. A reference divider and a beat counter, in
SystemVerilog, count the beat in a 1 ms gate, so the count is the
beat-to-reference ratio times the gate length in reference cycles.

```
            ro_pair (rings and arrays on vdd_ring, tap buffers on vdd)
 electrode ─┬─ ring_osc S ─┬─ tap_buffer ── sense, sense_b ──┐
            └─ trim_array  └─ tap_buffer ── sense_clk         ▼
               (trim_sense, held at 1000000)            tg_mixer ── rc_lowpass ── schmitt ── beat
 c_ref ─────┬─ ring_osc R ─┬─ tap_buffer ── ref, ref_b ──────┘
            └─ trim_array  └─ tap_buffer ── ref_clk
               (trim_ref)
```

Each ring's first stage is a Schmitt inverter, so the loaded node swings
between two set trip points, and the third stage charges it through an rppd
resistor. The period is then set mostly by that resistor and the node
capacitance, which makes the beat ratio follow the electrode and little else.
rppd keeps its value within 10% over process and moves by 170 ppm/K, so the
ring runs at 41 to 70 MHz over all corners and temperatures. Each trim array
is 127 unit cells, a 1.15 um cap_cmim with its own switch, so every code step
is alike. The clock outputs sense_clk and ref_clk come from buffers of their
own on each ring's tap, and the production trim procedure measures both rings
there.

## Results

The figures below come from the schematic with estimated wire loads and
junction areas, trimmed at each condition with a 330 fF electrode. Nothing
here is from an extracted layout or from the model yet. The corners are tt
(1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V,
125 C, bcs passives), with the crossings xff (ff, 1.32 V, -40 C, wcs) and xss
(ss, 1.08 V, 125 C, bcs) as corners of the configuration too. Columns tt to
xss come from the CI run of `.ci/run` on a clean clone (`signoff run
signoff/dhacf.toml`) at the commit that built these circuits. Column xfl (ff,
1.08 V, 125 C, bcs) comes from `make crossings`, which CI does not run.

| row | limit | tt | slow | fast | xff | xss | xfl |
|---|---|---|---|---|---|---|---|
| function: beat error, two edges per beat | 1% | 0.016% | 0.005% | 0.165% | 0.004% | 0.018% | 0.011% |
| startup | 2 us | 0.91 us | 0.89 us | 0.92 us | 0.91 us | 0.93 us | 0.93 us |
| sensitivity at -40 C / 125 C | 40 kHz/fF | 65.4 / 60.3 | 49.8 / 47.2 | 84.7 / 75.5 | 65.7 / 60.7 | 63.5 / 59.2 | 72.3 / 67.3 |
| supply_ratio, 1.08 to 1.32 V | 3% | 1.36% | 1.61% | 1.51% | 1.64% | 1.29% | 2.34% |
| supply_ratio_mismatch, 5 samples (open) | 3% | | 6.96% | 4.73% | | | |
| ripple, 50 mV at 20 MHz | 5% | 0.53% | | | | | |
| trim_residual, 10 samples | 1 fF | | 0.69 fF | 0.55 fF | | | |
| trim_offset, 10 samples (reported) | | | 52.4 fF | 39.5 fF | | | |
| power | 0.3 mW | 0.143 mW | | | | | |
| temperature_ratio, -40 to 125 C (stretch) | 5% | 9.0% | 9.5% | 7.8% | 8.2% | 8.8% | |

At typical the chain runs at f_ref 55.87 MHz and f_s 53.61 MHz with a beat of
2260 kHz (trim code 62). The fastest reference is 70.1 MHz, at fast and
-40 C. The trim codes chosen over the mismatch samples lie between 30 and 52
at slow and between 76 and 98 at fast, with steps of 1.45 to 1.53 fF and 1.13
to 1.20 fF of electrode. The chain draws 0.143 mW at typical, which leaves
0.157 mW of the 0.3 mW limit for the counter. The trim offset at slow includes
the pull between the rings near mid-code (Design review, R4). The model, the
logic and the flow rows have no figure yet.

Rows that are not met or not built yet are listed in `signoff/pending`, with
the figure and the reason, and are printed by every CI run.

## Set-up and commands

On a fresh machine with the tools below, one command runs the chain at typical
and prints f_ref, f_s, the beat, the ratio and the power:

    make chain

and one command passes the tests (unit tests, `signoff run` on every
configuration in `signoff/`, and the pending list):

    make test

Both install the Python packages that the project imports (numpy, pytest). The
project needs `signoff`, the project's sign-off tool, besides ngspice 45 and the
ihp-sg13g2 kit under `PDK_ROOT`. Only `SIGNOFF PASS`, the last line of
`signoff run`, is signed off. `SIGNOFF OPEN` means that every failing item is
on the pending list. `make trim_probe` also needs Magic and KLayout.

| target | what it runs |
|---|---|
| `chain` | the chain bench at typical |
| `unit` | the pytest tests of the measurements, the bench decks and the trim procedure |
| `signoff` | `signoff run` on each configuration |
| `pending` | prints `signoff/pending` |
| `test` | `unit`, `signoff` and `pending` |
| `trim_step` | AC capacitance of the trim array at every code, typical: every step, the largest and monotonicity |
| `crossings` | start, sense, supply and chain at ff, 1.08 V, 125 C with bcs passives |
| `trim_probe` | layout, kit DRC, extraction and plate capacitance of one trim unit |

The benches that simulate the macro are plain ngspice decks in `benches/`
(`pair.sp`, `chain.sp` and `start.sp`, with the electrode, trim pins and
counter-input loads in `macro.spice`). The Python benches fill them with the
trim bits, the electrode, the run length and the supply form, and run each in a
folder of its own.

## Simulation cost

A switch per trim unit puts 254 more devices into every run. One pair run of
160 ns at typical took 20.9 s on one core with the whole macro and a switch per
unit, against 3.9 s for ro_pair alone with one merged switch per bit. Pair
runs after the first at a condition last six periods of the slower ring, about
110 ns at typical. The chain ran at about 156 s per simulated microsecond with
eight runs sharing the cores, and a trimmed chain run at typical (4.2 us) took
11 minutes. The whole of CI (`.ci/run` on a clean clone with an empty HOME)
took 1754 s on 8 cores, and 1494 s (about 25 minutes) once rshunt moved into
the configuration's spice options, with every figure the same. Nearly all of
it is `signoff run`. The budget is 25 minutes on 8 cores, and the extracted core is not
measured yet.

## Documents

- `doc/design_review.rst`: the findings of the design reviews and the runs that
  cover them.
- `doc/failures.rst`: design failures, with cause and fix.
- `doc/recover_blocks.rst`: the mixer, low-pass and Schmitt trigger.
