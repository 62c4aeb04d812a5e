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
 electrode ─┬─ ring_osc S ── tap_buffer ── sense, sense_b ──┐
            └─ trim_array (trim_sense, held at 1000000)      ▼
                                                       tg_mixer ── rc_lowpass ── schmitt ── beat
 c_ref ─────┬─ ring_osc R ── tap_buffer ── ref, ref_b ──────┘
            └─ trim_array (trim_ref)

 ref_clk, sense_clk: one more tap_buffer on each ring, for the counter and the trim procedure
```

Each ring's first stage is a Schmitt inverter, so the loaded node swings
between two set trip points, and the third stage charges it through a rhigh
resistor. The period is then set mostly by that resistor and the node
capacitance, which makes the beat ratio follow the electrode and little else.

## Results

The figures below come from the schematic with estimated wire loads and junction
areas, trimmed at each condition with a 330 fF electrode. Each is the output of
one `signoff sim` run of that bench at that corner on the circuits of this
commit, and `signoff run` in CI gave the same figures. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs
passives) and fast (ff, 1.32 V, 125 C, bcs passives). The crossings xff (ff,
1.32 V, -40 C, wcs) and xss (ss, 1.08 V, 125 C, bcs) are corners of the
configuration as well. Nothing here is from an extracted layout or from the
model yet.

| row | limit | tt | slow | fast | xff | xss |
|---|---|---|---|---|---|---|
| function: beat error, two edges per beat | 1% | 0.026% | 0.004% | 0.075% | 0.021% | 0.030% |
| startup | 2 us | 0.93 us | 0.93 us | 0.90 us | 0.94 us | 0.89 us |
| sensitivity at -40 C / 125 C | 40 kHz/fF | 60.2 / 74.2 | 42.0 / 53.4 | 88.5 / 102.5 | 54.8 / 68.3 | 67.4 / 79.1 |
| supply_ratio, 1.08 to 1.32 V | 3% | 1.63% | 1.15% | 2.58% | 1.54% | 2.61% |
| supply_ratio_mismatch, 5 samples (open) | 3% | | 4.48% | 4.64% | | |
| ripple, 50 mV at 20 MHz | 5% | 0.66% | | | | |
| trim_residual, 10 samples | 1 fF | | 0.68 fF | 0.57 fF | | |
| trim_offset, 10 samples (reported) | | | 49.5 fF | 53.3 fF | | |
| power | 0.3 mW | 0.237 mW | | | | |
| temperature_ratio, -40 to 125 C (stretch) | 5% | 10.2% | 11.2% | 9.2% | 7.8% | 13.2% |

At typical the chain runs at f_ref 54.35 MHz and f_s 52.19 MHz with a beat of
2154.8 kHz (ratio 0.0397, trim code 64). The trim codes chosen over the mismatch
samples lie between 37 and 64 at slow and between 76 and 103 at fast. The model,
the logic and the flow rows have no figure yet.

Rows that are not met or not built yet are listed in `signoff/pending`, with the
best figure and the reason, and are printed by every CI run.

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
| `unit` | the pytest tests of the measurements and the trim procedure |
| `signoff` | `signoff run` on each configuration |
| `pending` | prints `signoff/pending` |
| `test` | `unit`, `signoff` and `pending` |
| `trim_step` | AC capacitance of the trim array at every code, typical |
| `trim_probe` | layout, kit DRC, extraction and plate capacitance of one trim unit |

## Simulation cost

One simulated microsecond of the whole chain took about 55 s at typical, and
43 to 75 s at the other corners, with five chain runs sharing the 8 cores (one
ngspice thread each). A trimmed chain run at typical simulates 4.4 us after a
trim search of about ten 160 ns runs of ro_pair, and takes about 4.5 minutes.
The whole of CI (`.ci/run` on a clean clone with an empty HOME) took 585 s,
about 10 minutes, on 8 cores, of which `signoff run` took 9.5 minutes. The budget is 25 minutes on 8 cores.

## Documents

- `doc/design_review.rst`: the findings of the design review and the runs that
  cover them.
- `doc/failures.rst`: design failures, with cause and fix.
- `doc/recover_blocks.rst`: the mixer, low-pass and Schmitt trigger.
