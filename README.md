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
is 127 unit cells, a 1.15 um cap_cmim with its own switch, so no wire is shared
between bits and the steps stay within 1.0 to 1.6 fF at typical. The clock
outputs sense_clk and ref_clk come from buffers of their own on each ring's
tap, and the production trim procedure measures both rings there.

## Results

Every analog row below was simulated on the extracted core: ro_pair as drawn
and extracted with its wiring capacitance, and the mixer, low-pass and Schmitt
trigger as schematics with estimated wire loads. Each condition is trimmed
first, with a 330 fF electrode. The corners are tt (1.2 V, 27 C), slow (ss,
1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 125 C, bcs passives), with
the crossings xff (ff, 1.32 V, -40 C, wcs) and xss (ss, 1.08 V, 125 C, bcs) as
corners of the configuration too. Every figure comes from the CI run of
`.ci/run` on a clean clone at 2f0246d (`signoff run signoff/dhacf.toml`).
signoff's own table marks the analog runs "schematic", because part of the
chain is; the cells.spice of each run holds the extracted ro_pair. The model
rows come from the real-number model fitted at each corner on the extracted
core, the logic rows from Icarus and the flow rows from the stock OpenROAD flow.
The datasheet (`doc/datasheet.rst`) gives the same figures as min, typical and
max.

| row | limit | tt | slow | fast | xff | xss |
|---|---|---|---|---|---|---|
| function: beat error, two edges per beat | 1% | 0.010% | 0.043% | 0.204% | 0.011% | 0.059% |
| startup | 2 us | 0.91 us | 0.89 us | 0.92 us | 0.91 us | 0.93 us |
| sensitivity at -40 C / 125 C, kHz/fF | 40 | 64.7 / 61.4 | 50.5 / 48.0 | 84.9 / 76.8 | 68.4 / 62.9 | 62.6 / 58.6 |
| supply_ratio, 1.08 to 1.32 V | 3% | 1.37% | 1.76% | 1.60% | 1.35% | 1.52% |
| supply_ratio_mismatch, 5 samples (open) | 3% | | 3.64% | 3.08% | | |
| ripple, 50 mV at 20 MHz | 5% | 0.48% | | | | |
| trim_residual, 10 samples | 1 fF | | 0.94 fF | 0.59 fF | | |
| trim_offset, 10 samples (reported) | | | 51.1 fF | 38.5 fF | | |
| power, chain | 0.3 mW | 0.142 mW | | | | |
| resolution, 3 sigma, model | 200 aF | 20.0 aF | 25.1 aF | 15.6 aF | 17.3 aF | 22.2 aF |
| model_agreement, beat of model against transistors | 3% | 0.005% | 0.090% | 0.136% | 0.198% | 0.237% |
| logic_bench failures / logic_reset unknown outputs | 0 | 0 / 0 | | | | |
| flow slack at the slow / fast library corner | 0 ns | 0.340 / 0.110 ns | | | | |
| flow violations | 0 | 0 | | | | |
| counter power, routed, typical library (reported) | | 0.068 mW | | | | |
| goal: chain and counter power | 0.3 mW | 0.210 mW | | | | |
| temperature_ratio, -40 to 125 C (stretch) | 5% | 8.9% | 9.7% | 8.1% | 8.0% | 9.0% |

At typical the chain runs at f_ref 56.13 MHz and f_s 53.93 MHz with a beat of
2197 kHz (trim code 61). The fastest reference is 70.1 MHz, at fast and -40 C.
The trim codes chosen over the mismatch samples lie between 35 and 54 at slow
and between 76 and 100 at fast, with steps of 1.65 to 1.88 fF and 1.03 to
1.16 fF of electrode. The step at slow is above the 1.6 fF that the trim budget
set, and the residual reaches 0.94 fF. The matched phase split of the tap buffer
(Design failures, phase overlap in the tap buffer) brought the supply ratio
under mismatch from 7.14% at slow and 8.58% at fast down to 3.64% and 3.08%,
still above 3%. The model's estimate of period jitter is 2.0 to 3.0 ps rms, so
the resolution is set by the count's quantization. `make ripple_steps`, outside
CI on the same tree, moved f_ref from 54.76 to 57.86 MHz with the trim code at
typical, and the beat shift under ripple stayed between 0.48% and 1.90%
(limit 5%).

Rows that are not met or not built yet are listed in `signoff/pending`, with
the figure and the reason, and are printed by every CI run.

## Layout

ro_pair is drawn by `layout/ro_pair.tcl`, one Magic script that places the
kit's generators (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim) and draws every
wire. `make layout` writes `build/layout/ro_pair.gds` and adds the EXTBlock
marker that Magic leaves off rppd (`layout/gds_markers.py`). The block is
161.0 x 61.4 um, 9878 um^2.

![ro_pair as drawn](doc/ro_pair_layout.png)

The picture is made by `make picture` from the GDS. The rings sit in the
middle with their four tap buffers between them, and each ring's trim array
lies on its outer side. The reference side is the mirror image of the sensing
side. c_ref's two halves sit between the reference array and its ring, above
and below the node strip, and the sensing side leaves that space free. Each
array is 8 x 16 unit cells at 3.28 um pitch inside a ring of 48 dummy
capacitors on vss. A unit is a 1.15 um cap_cmim with its own 1.5/0.13 um
switch under it. Bit 6 fills the checkerboard and the lower bits are spread
about the centre, each with its share of places beside the dummy ring. The
128th place holds a unit whose switch gate is tied to vss (xdead). The bit
lines run under the capacitors on Metal2, and node runs on a TopMetal1 strip
over each column. Each ring has a substrate-tap ring, dummy fingers on their
rails at the ends of its stage-1 rows, and its n-well on vdd_ring. The tap
buffers have n-wells of their own on vdd.

| port | layer | place |
|---|---|---|
| electrode, load_r | TopMetal1 | node strip between each array and its ring |
| ts0 .. ts6, tr0 .. tr6 | Metal2 | bottom edge, under each array |
| sense, sense_b, ref, ref_b, sense_clk, ref_clk | Metal2 | tap buffer outputs, centre |
| vdd_ring, vdd | Metal4 | separate rails at the top edge, centre |
| vss | Metal1 | rail along the bottom edge |

`signoff run signoff/ro_pair.toml` passes (SIGNOFF PASS in the CI run above).
The kit's KLayout deck finds no error, LVS matches 576 devices and 24 ports,
and the reference ring with both arrays at mid-code runs at 55.9 MHz at tt,
41.3 MHz at slow, 69.8 MHz at fast, 55.6 MHz at xff and 54.6 MHz at xss
(limit above 20 MHz). Its planted fault, one bit-5 unit entered as bit 4 in
the bit table, is caught by LVS.

`make wiring` gives 55.8 fF of extracted wiring on electrode and 58.8 fF on
load_r. The array alone carries 47.9 fF on its node (`python3 -m dhacf.wiring`
on the extraction of `make trim_step`), so the route from the array to the
ring adds 7.9 fF on the sensing node. load_r has 3 fF more to vss, next to
c_ref's bottom plates. `make trim_step` on the extracted array at typical
gives every step between 1.000 and 1.575 fF, monotonic, with 157.7 fF at code
0, 251.1 fF at code 64 and 324.2 fF at code 127.

## Set-up and commands

On a fresh machine with the tools below, one command runs the chain at typical
and prints f_ref, f_s, the beat, the ratio and the power:

    make chain

and one command passes the tests (unit tests, `signoff run` on every
configuration in `signoff/`, and the pending list):

    make test

Both install the Python packages that the project imports (numpy, pytest,
klayout, matplotlib). The project needs `signoff`, the project's sign-off tool,
besides ngspice 45, Magic, Icarus Verilog, Yosys with read_slang, OpenROAD and
OpenSTA, the stock OpenROAD flow under `FLOW_HOME` and the ihp-sg13g2 kit under
`PDK_ROOT`. Only `SIGNOFF PASS`,
the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every
failing item is on the pending list. The layout is built from its script before
`signoff run`, so no GDS is kept in the project.

| target | what it runs |
|---|---|
| `layout` | ro_pair's GDS from `layout/ro_pair.tcl`, with the rppd marker added |
| `picture` | `doc/ro_pair_layout.png` from that GDS |
| `wiring` | extraction of ro_pair and the wiring capacitance of both loaded nodes |
| `chain` | the chain bench at typical |
| `model` | the model bench at typical: fit on the extracted core, beat against the transistors, resolution |
| `logic` | the self-checking bench of dhacf_counter around the model and the reset test in Icarus, printing failures and unknown outputs |
| `flow` | dhacf_counter through the stock OpenROAD flow on ihp-sg13g2 into `build/flow`, then OpenSTA at the slow and fast library corners, the routing violations and the power at typical |
| `plots` | the datasheet's curves and tables from a signoff output folder (`RUN`, named by `RUN_NAME`) |
| `ripple_steps` | the ripple bench at five trim codes about the trimmed one, typical, outside CI |
| `unit` | the pytest tests of the measurements, the bench decks, the trim procedure, the model, the logic and flow parsers and the plots |
| `signoff` | `signoff run` on each configuration |
| `pending` | prints `signoff/pending` |
| `test` | `unit`, `signoff` and `pending` |
| `trim_step` | the trim array drawn alone and extracted, then its AC capacitance at every code, typical: every step, the largest and monotonicity |
| `crossings` | start, sense, supply and chain at ff, 1.08 V, 125 C with bcs passives |
| `trim_probe` | layout, kit DRC, extraction and plate capacitance of one trim unit |

The benches that simulate the macro are plain ngspice decks in `benches/`
(`pair.sp`, `chain.sp` and `start.sp`, with the electrode, trim pins and
counter-input loads in `macro.spice`). The Python benches fill them with the
trim bits, the electrode, the run length and the supply form, and run each in a
folder of its own.

## Simulation cost

The extracted core keeps the schematic's device count (a switch per trim unit,
254 in all) and adds 2569 wiring capacitors. One pair run of 160 ns at typical
took 24 s on one core on the extracted core in a `signoff sim` of the chain
bench (with the first cut of the trim array), against 20.9 s on the schematic, and 30 s in CI with eight runs sharing
the cores. Pair runs after the first at a condition last six periods of the
slower ring. They were not shortened: on the extracted core at tt, -40 C and
at slow, 125 C, a 100 ps step limit in place of 50 ps moved the beat ratio by
up to 5e-4 (about 0.45 fF of electrode at slow), and four periods left too few
edges to measure (scratch runs of the pair deck on CI's netlists). Chain runs
now settle for one beat period and count five instead of eight, because the
beat error is held to 1% and stays at 0.23% or less with four counted
periods. The extracted chain ran at 192 s per simulated microsecond in CI with
eight runs sharing the cores (577 s for 3.0 us at typical), and 162 s per
microsecond in a `signoff sim` at typical with fewer runs beside it (first cut
of the trim array).

The whole of CI (`.ci/run` on a clean clone with an empty HOME) took 2541 s on
8 cores at 2f0246d, with the extracted core, the model, the logic and the
flow, against 2476 s and 2300 s for the extracted core alone, 1494 s on the
schematic and a budget of 25 minutes. Nearly all of it is
`signoff run signoff/dhacf.toml` (2213 s of rows and 267 s for the three
planted faults, one of which draws and extracts the core again).
`signoff run signoff/ro_pair.toml` takes about 60 s. The model bench runs six
pair runs and two `.noise` runs in parallel at each corner, then one check run
and 20 gates of the model in Icarus. The flow takes about 90 s on two threads.
The overrun is on the pending list.

## Documents

- `doc/datasheet.rst`: the macro's reference manual, with pins, trim codes,
  counter timing, electrical characteristics and curves.
- `doc/design_review.rst`: the findings of the design reviews and the runs that
  cover them.
- `doc/failures.rst`: design failures, with cause and fix.
- `doc/recover_blocks.rst`: the mixer, low-pass and Schmitt trigger.
