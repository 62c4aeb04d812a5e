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
            └─ sense_array └─ tap_buffer ── sense_clk         ▼
               (trim_sense, held at 10000)              tg_mixer ── rc_lowpass ── schmitt ── beat
 c_ref ─────┬─ ring_osc R ─┬─ tap_buffer ── ref, ref_b ──────┘
            └─ trim_array  └─ tap_buffer ── ref_clk
               (trim_ref)
```

Each ring's first stage is a Schmitt inverter, so the loaded node swings
between two set trip points, and the third stage charges it through an rppd
resistor. The period is then set mostly by that resistor and the node
capacitance, which makes the beat ratio follow the electrode and little else.
rppd keeps its value within 10% over process and moves by 170 ppm/K, so the
ring runs at 43 to 69 MHz over all corners and temperatures. The reference
ring's trim array is 127 unit cells, a 1.15 um cap_cmim with its own switch, so
no wire is shared between bits, and a vss fence round every bottom plate keeps
the steps within 0.89 to 1.07 fF at typical. The sensing ring carries a
five-bit array of 31 such units, held at mid-code. The clock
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
`.ci/run` on a clean clone at 3ac1e8b (`signoff run signoff/dhacf.toml`), and
the figure in brackets from the CI run at 07a3d12, before the five-bit sensing
array, the fenced reference array and the larger weak stage-1 pair.
signoff's own table marks the analog runs "schematic", because part of the
chain is; the cells.spice of each run holds the extracted ro_pair. The
trip-point rows are the schematic stage 1 alone. The model rows come from the
real-number model fitted at each corner on the extracted core, the logic rows
from Icarus and the flow rows from the stock OpenROAD flow. The datasheet
(`doc/datasheet.rst`) gives the same figures as min, typical and max.

| row | limit | tt | slow | fast | xff | xss |
|---|---|---|---|---|---|---|
| function: beat error, two edges per beat | 1% | 0.033% (0.066%) | 0.009% (0.037%) | 0.152% (0.173%) | 0.036% (0.043%) | 0.055% (0.204%) |
| startup | 2 us | 0.90 us (0.91) | 0.90 us (0.89) | 0.91 us (0.92) | 0.90 us (0.91) | 0.92 us (0.93) |
| sensitivity at -40 C / 125 C, kHz/fF | 40 | 91.5 / 82.0 (65.5 / 61.8) | 72.8 / 67.5 (49.9 / 47.9) | 110 / 97.3 (85.4 / 76.3) | 94.5 / 85.1 (68.5 / 63.7) | 84.6 / 77.9 (62.6 / 58.8) |
| supply_ratio, 1.08 to 1.32 V | 3% | 1.48% (1.20%) | 1.45% (1.75%) | 2.17% (1.83%) | 1.31% (1.49%) | 1.69% (1.58%) |
| supply_ratio_mismatch, 5 samples (open) | 3% | | 4.98% (3.60%) | 4.46% (3.23%) | | |
| ripple, 50 mV at 20 MHz | 5% | 0.47% (1.21%) | | | | |
| trim_residual, 10 samples | 1 fF | | 0.54 fF (0.94) | 0.46 fF (0.58) | | |
| trim_offset, 10 samples (reported) | | | 27.2 fF (51.3) | 26.0 fF (38.6) | | |
| power, chain | 0.3 mW | 0.127 mW (0.142) | | | | |
| resolution, 3 sigma, model with flicker, expected | 200 aF | 89 aF (137) | 65 aF (103) | 118 aF (188) | 84 aF (131) | 101 aF (155) |
| model_agreement, beat of model against transistors | 3% | 0.32% (0.057%) | 0.46% (0.072%) | 0.43% (0.190%) | 0.60% (0.138%) | 0.15% (0.255%) |
| trip points, fraction of the supply (project rows) | 0.55 to 0.7 / 0.2 to 0.32 | 0.632 / 0.263 | 0.651 / 0.272 | 0.611 / 0.259 | 0.634 / 0.257 | 0.626 / 0.269 |
| logic_bench failures / logic_reset unknown outputs | 0 | 0 / 0 (0 / 0) | | | | |
| flow slack at the slow / fast library corner | 0 ns | 0.340 / 0.110 ns (the same) | | | | |
| flow violations | 0 | 0 (0) | | | | |
| counter power, routed, typical library (reported) | | 0.068 mW (0.068) | | | | |
| goal: chain and counter power | 0.3 mW | 0.195 mW (0.210) | | | | |
| temperature_ratio, -40 to 125 C (stretch) | 5% | 10.2% (9.0%) | 11.3% (9.8%) | 8.7% (8.2%) | 8.3% (7.9%) | 10.9% (9.0%) |

At typical the chain runs at f_ref 56.18 MHz and f_s 53.94 MHz with a beat of
2240 kHz (trim code 63). The trim codes chosen over the mismatch samples lie
between 42 and 49 at slow and between 85 and 92 at fast, with steps of 1.17 to
1.27 fF and 0.90 to 1.00 fF of electrode between the chosen code and the
nearest other code measured, so the residual stays within 0.54 fF. The
sensing node at mid-code is about 470 fF (Layout, below), against about 660 fF
before, which raises the sensitivity by about 40% and lowers the
flicker-limited resolution in proportion.

Four rows moved the wrong way. The supply ratio at fast rose from 1.83% to
2.17%, still within 3%. The model agreement rose to 0.15 to 0.60%, because the
fenced reference array departs from a straight line between the model's knots
by up to 0.13 fF and a single transistor run is precise to about 1e-4 of a
frequency (Design failures, model fit runs near lock). The temperature ratio,
a stretch row, rose by about 1.5 points. The supply ratio under mismatch
reaches 4.98% at slow and 4.46% at fast on CI's five samples, above 3% and
above the 3.60% and 3.23% of before, and stays on the pending list for the
regulated ring supply. Five samples scatter widely: over 20 samples of
another seed (`make supply_spread`, on the tree of 1150458, whose circuits and
layout 3ac1e8b keeps) the sigma is 1.75% at slow and 1.44% at fast, against
about 2.6% and 1.8% on a second draw of five with the seven-bit array.

| corner | samples | mean | sigma | worst | mean + 3 sigma |
|---|---|---|---|---|---|
| slow | 20 | 2.18% | 1.75% | 7.91% (sample 20006) | 7.44% |
| fast | 20 | 1.85% | 1.44% | 6.60% (sample 20006) | 6.17% |

This is the baseline for the regulated ring supply, which must bring three
sigma under 3%. The first cut of the new
sizing, with four times the area on the feedback pair, gave a mean of 2.45%
and 3.09% and a sigma of 1.86% and 1.62% over the same samples, and 3.48%
at fast without mismatch (Design failures, stage-1 area and the supply ratio at
fast).

The trip-point rows hold stage 1's window, since a trip point near a rail or a
narrow window makes the period follow the trip points' noise and offset more
closely. Their planted fault, xn1 entered as 10.6 um wide instead of 1.06 um,
moved the upper trip point to 0.38 to 0.49 of the supply and was caught at
every corner in the same CI run, beside the three faults of before.

`make ripple_steps`, outside CI on the tree of 2f0246d, moved f_ref from 54.76
to 57.86 MHz with the trim code at typical, and the beat shift under ripple
stayed between 0.48% and 1.90% (limit 5%), with the seven-bit sensing array.
The ripple figure depends on which beat edges the window holds, because the
ripple moves each edge.

The resolution includes the flicker noise of the devices that decide stage 1's
trip points, which does not average down over a gate and sets the figure at
every corner. The model bench runs `.noise` on stage 1 at both trip points from
1 Hz to f_ref/2 and converts the input-referred spectra into each ring's
fractional-frequency noise, S_y(f) = h0 + h/f, through the loaded node's slopes
on the extracted core. The model then carries each ring's white period jitter
and a seeded flicker process, and the row reads the expected spread of 20
consecutive 1 ms gates, flicker and white parts from the model's spectrum and
quantization from a run without noise. Every noise figure is an estimate from
`.noise`.

| model figure at each corner, CI run at 3ac1e8b (07a3d12) | tt | slow | fast | xff | xss |
|---|---|---|---|---|---|
| stage-1 flicker at 1 Hz, upper / lower trip point, uV/sqrt(Hz) | 8.9 / 12.0 (10.5 / 13.6) | 7.2 / 9.5 (8.9 / 10.5) | 10.8 / 16.2 (12.9 / 19.2) | 7.9 / 11.1 (9.3 / 12.8) | 10.5 / 13.7 (12.6 / 15.5) |
| flicker level h of the reference ring | 3.6e-10 (4.7e-10) | 2.1e-10 (2.7e-10) | 5.8e-10 (8.2e-10) | 3.4e-10 (4.5e-10) | 4.1e-10 (5.4e-10) |
| Allan deviation of the reference ring at 1 ms | 22 ppm (25) | 17 ppm (19) | 28 ppm (33) | 22 ppm (25) | 24 ppm (27) |
| Allan deviation of the beat at 1 ms | 1.73 kHz (1.98) | 1.03 kHz (1.13) | 2.66 kHz (3.24) | 1.72 kHz (1.95) | 1.78 kHz (2.06) |
| resolution, flicker alone, expected | 87 aF (136) | 63 aF (100) | 118 aF (188) | 82 aF (129) | 99 aF (154) |
| resolution, quantization alone | 16 aF (18) | 15 aF (25) | 12 aF (16) | 15 aF (20) | 16 aF (20) |
| resolution, one seeded record of 20 gates | 75 aF (122) | 60 aF (92) | 104 aF (171) | 70 aF (120) | 90 aF (133) |

The resolution before flicker was included read 15.6 to 25.1 aF, the
quantization and white jitter alone, in the CI run at 2f0246d.

Rows that are not met or not built yet are listed in `signoff/pending`, with
the figure and the reason, and are printed by every CI run.

## Ring supply

ring_ref and ring_ldo make a regulated supply for the rings, vdd_ring, from vdd.
ring_ref is a sub-volt bandgap: an npn13G2 pair at 1:8, rhigh ratios and
self-cascoded pmos mirrors set vref near 0.746 V, an nmos-input amplifier
holds the loop, and a kick pulls the mirror gate down until vref rises.
ring_ldo sets vdd_ring to 29/21 of vref, about 1.03 V, which leaves about
50 mV of dropout at vdd = 1.08 V. Its pmos pass device mirrors about fifty
times the current of a narrow diode on its gate, so the loop's unity gain stays
near 2 to 5 MHz from no load to 150 uA. A fast proportional pair and a slow
integrator steer the diode's current, 50 pF of pmos in accumulation decouples
the rail, and pd high powers both down.

dhacf still joins vdd_ring to vdd. With the reference and regulator in the
macro, ngspice did not find the macro's operating point at fast, at 1.08 V and
on several mismatch samples, and every pair run starts from one (Design
failures, pair runs on the regulated rail). Until that is solved the ring
supply is checked in benches of its own:

| bench | what it runs | figures |
|---|---|---|
| `ldo_loop` | the regulator's loop broken at the error amplifier's input, from no load to 150 uA, and the operating point of both blocks | phase margin with the rings stopped and running, unity gain, quiescent current |
| `ref_loop` | the reference's loop broken at its mirror gate, with voltage and current injected in turn | phase margin, unity gain, dc loop gain |
| `ring_supply` | the extracted pair on both blocks from a 1 us ramp to 2.4 us, and the blocks with 16 kohm for the rings for 25 us at 1.08, 1.2 and 1.32 V | ring start against vdd_ring, settling of vref and vdd_ring, level at each supply, line |

In the CI run at ebe21f7, with the reference and regulator as schematics and the
pair extracted, the regulator's phase margin was 54 to 73 degrees
and the reference's 55 to 78, both blocks drew 8.1 uA at typical, vdd_ring
settled at 1.026 to 1.033 V over the corners and supplies, and both rings
started within 0.65 to 1.0 us against vdd_ring. The line was 1.25 to 2.82 mV
but 3.28 mV at fast and 3.48 mV at xss, both at 125 C, where the reference's
own line is highest. The start-up row is not met: the integrator slews at
about 0.066 V/us from 0 V, so vdd_ring is still 0.1 to 0.3 V below its level
at 2.4 us. Both rows are on the pending list, the start-up row with the three
start-up aids that were tried (Design failures, ring supply start-up and the
regulator's integrator). The compensation
fault wires the integrator's capacitor to the pass gate and fails the phase
margin row.

## Layout

ro_pair is drawn by short Magic scripts, one a block, that place the kit's
generators (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim) and draw every wire:
`layout/ring_osc.tcl`, `layout/tap_buffer.tcl`, `layout/trim_array.tcl` (with
the unit cell), `layout/sense_array.tcl`, and `layout/ro_pair.tcl`, which
sources them, places the blocks and wires them. `make layout` writes
`build/layout/ro_pair.gds` and adds the EXTBlock marker that Magic leaves off
rppd (`layout/gds_markers.py`). The block is 167.0 x 61.4 um, 10248 um^2.

![ro_pair as drawn](doc/ro_pair_layout.png)

The picture is made by `make picture` from the GDS. The rings sit in the
middle with their four tap buffers between them, mirrored about the centre
line together with their loaded-node routes. The reference array lies on the
outer side of the reference ring, with c_ref's two halves between them, above
and below the node strip. The sensing array lies at the same distance on the
other side, and the room between it and its ring is left empty. Each array
sits inside a ring of dummy capacitors on vss, at 3.28 um pitch: the reference
array is 8 x 16 places, the sensing array 4 x 8. A unit is a 1.15 um cap_cmim
with its own 1.5/0.13 um switch under it. The largest bit fills the
checkerboard and the lower bits are spread about the centre, each with its
share of places beside the dummy ring. The last place holds a unit whose switch
gate is tied to vss (xdead). In the reference array a 0.2 um vss Metal5 mesh
runs in every gap between bottom plates. The bit lines run under the
capacitors on Metal2, and node runs on a TopMetal1 strip over each column. Each
ring has a substrate-tap ring, dummy fingers on their rails at the ends of its
stage-1 rows, and its n-well on vdd_ring. The tap buffers have n-wells of their
own on vdd.

| port | layer | place |
|---|---|---|
| electrode, load_r | TopMetal1 | node strip between each array and its ring |
| ts0 .. ts4, tr0 .. tr6 | Metal2 | bottom edge, under each array |
| sense, sense_b, ref, ref_b, sense_clk, ref_clk | Metal2 | tap buffer outputs, centre |
| vdd_ring, vdd | Metal4 | separate rails at the top edge, centre |
| vss | Metal1 | rail along the bottom edge |

`signoff run signoff/ro_pair.toml` passes (SIGNOFF PASS in the CI run above).
The kit's KLayout deck finds no error, LVS matches 384 devices and 22 ports,
and with both arrays at mid-code the reference ring runs at 56.1 MHz at tt,
42.8 MHz at slow, 68.0 MHz at fast, 56.2 MHz at xff and 54.4 MHz at xss (limit
above 20 MHz). Its planted fault, one bit-5 unit of the reference array entered
as bit 4 in the bit table, is caught by LVS.

`make trim_step` draws each array alone, extracts it and reads its capacitance
at every code in AC at 55 MHz. Both are monotonic.

| array, capacitors | steps, fF | code 0 | mid-code | full code |
|---|---|---|---|---|
| reference, typical | 0.891 to 1.069, mean 1.005 | 205.1 fF | 270.4 fF | 332.7 fF |
| reference, wcs | 1.017 to 1.203, mean 1.136 | | | |
| reference, bcs | 0.765 to 0.933, mean 0.872 | | | |
| sensing, typical | 1.125 to 1.645, mean 1.298 | 43.1 fF | 65.9 fF | 83.3 fF |
| sensing, wcs | 1.267 to 1.815, mean 1.451 | | | |
| sensing, bcs | 0.980 to 1.464, mean 1.139 | | | |

`make wiring` gives 23.4 fF of extracted wiring on electrode and 66.2 fF on
load_r. The arrays alone carry 15.1 fF (sensing) and 56.2 fF (reference) on
their nodes, so the route from the sensing array to its ring adds 8.3 fF. The
ring's own capacitance on its loaded node between the trip points is 64.4 to
71.7 fF (schematic, typical, the same target). The sensing node at mid-code is
therefore about 330 + 65.9 + 8.3 + 64 to 72 = 469 to 476 fF, against about
660 fF with the seven-bit sensing array.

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
| `layout` | ro_pair's GDS from the scripts in `layout/`, with the rppd marker added |
| `picture` | `doc/ro_pair_layout.png` from that GDS |
| `wiring` | extraction of ro_pair and the wiring capacitance of both loaded nodes, and the ring's own capacitance on its loaded node (schematic, typical) |
| `chain` | the chain bench at typical |
| `model` | the model bench at typical: fit on the extracted core, noise of both trip points, beat against the transistors, resolution |
| `logic` | the self-checking bench of dhacf_counter around the model and the reset test in Icarus, printing failures and unknown outputs |
| `flow` | dhacf_counter through the stock OpenROAD flow on ihp-sg13g2 into `build/flow`, then OpenSTA at the slow and fast library corners, the routing violations and the power at typical |
| `plots` | the datasheet's curves and tables from a signoff output folder (`RUN`, named by `RUN_NAME`) |
| `cost` | the CPU time of a signoff output folder (`RUN`) by bench and corner, from the figure `cpu_minutes` that each bench prints |
| `ripple_steps` | the ripple bench at five trim codes about the trimmed one, typical, outside CI |
| `unit` | the pytest tests of the measurements, the bench decks, the trim procedure, the model, the logic and flow parsers and the plots |
| `signoff` | `signoff run` on every configuration at once, each log printed whole once all have ended |
| `pending` | prints `signoff/pending` |
| `test` | `unit` beside `signoff`, then `pending` |
| `trim_step` | each array drawn alone and extracted, then its AC capacitance at every code at tt, slow and fast: every step, the largest and monotonicity |
| `supply_spread` | the supply bench on 20 mismatch samples of seed 2 at slow and fast, and their mean, sigma and worst (`python3 -m dhacf.spread`) |
| `crossings` | start, sense, supply and chain at ff, 1.08 V, 125 C with bcs passives |
| `trim_probe` | layout, kit DRC, extraction and plate capacitance of one trim unit |

The benches that simulate the macro are plain ngspice decks in `benches/`
(`pair.sp`, `chain.sp` and `start.sp`, with the electrode, trim pins and
counter-input loads in `macro.spice`). The Python benches fill them with the
trim bits, the electrode, the run length and the supply form, and run each in a
folder of its own.

## Simulation cost

The extracted core keeps the schematic's device count and adds the wiring
capacitors, so a transient spends nearly all its time loading the devices.
With the five-bit sensing array the core holds 96 fewer units and their
switches, and every bench runs in about half the CPU time it took before.
`.ci/run` prints the CPU time of the whole run at its end, user and system of
every process that it waited for, and every bench prints its own as
`cpu_minutes`, which `make cost RUN=...` tabulates by bench and corner.

The CI run at ebe21f7, the first with the ring supply's benches, took 1238 s
on 8 cores and 132.5 core-minutes, against a budget of 200 core-minutes and 25
minutes. The ring_supply bench adds 18.2 core-minutes, nearly all in its run of
the extracted pair from the supply ramp, and the loop benches and their fault
take seconds. The CI run at 3ac1e8b took 776 s and 97.1 core-minutes, and the
one before it at 1150458, with the model's former fit runs, 789 s and 98.9
core-minutes. Runs of the same work with the seven-bit sensing array took 1412
to 1508 s and 178.1 to 192.1 core-minutes (07a3d12, cd4106d, 00c8e48), and
the last CI run before the cost work, at 2f0246d, 2541 s and about 340
core-minutes. The table gives the core-minutes of each bench and corner in the
run at ebe21f7, from `make cost`; the faults rerun their rows at every corner
in a copy of the project. The trip-point deck, the loop decks and their faults
print no CPU figure and take a few seconds.

| bench | tt | fast | slow | xff | xss | total |
|---|---|---|---|---|---|---|
| chain | 3.7 | 3.9 | 4.2 | 4.4 | 3.5 | 19.8 |
| flow | 2.3 |  |  |  |  | 2.3 |
| logic | 0.4 |  |  |  |  | 0.4 |
| model | 2.5 | 2.5 | 2.1 | 2.4 | 2.1 | 11.5 |
| ring_supply | 3.8 | 4.4 | 3.0 | 3.5 | 3.5 | 18.2 |
| ripple | 6.2 |  |  |  |  | 6.2 |
| sense | 1.4 (2 runs) | 1.6 (2 runs) | 1.6 (2 runs) | 1.6 (2 runs) | 1.8 (2 runs) | 8.1 |
| start | 1.4 | 1.6 | 0.8 | 1.3 | 1.0 | 6.1 |
| supply | 1.0 | 6.2 (6 runs) | 8.2 (6 runs) | 1.3 | 0.9 | 17.5 |
| temp | 0.8 | 1.0 | 1.0 | 1.0 | 0.9 | 4.8 |
| trim |  | 7.9 (10 runs) | 9.7 (10 runs) |  |  | 17.6 |
| logic (faults/gate_one_cycle_long/run) | 0.4 |  |  |  |  | 0.4 |
| model (faults/reference_bits_crossed/run) | 2.2 | 2.5 | 2.3 | 2.4 | 2.1 | 11.6 |
| start (faults/ring_supply_on_ground/run) | 0.4 | 0.4 | 0.4 | 0.4 | 0.5 | 2.2 |
| all |  |  |  |  |  | 126.6 |

A count in brackets is the number of bench runs at that corner, one for each
temperature or sample. The benches add up to 126.6 core-minutes, and the Python
set-up, the layout, the unit tests, the extractions and ro_pair's configuration
make up the rest. Runs of nearly the same work differed by about 5% in CPU time
and 10% in wall time on this machine.

The cost work of the flicker issue, below, was measured on the core with the
seven-bit sensing array.
Before the change the same benches were run once each with `signoff sim` on
the tree of fb33f5c, one to six at a time on the 8 cores, and again on the new
tree. Each figure includes the extraction of the core.

| bench, corner | before | after |
|---|---|---|
| start, tt | 4.1 | 1.7 |
| chain, tt / fast | 12.4 / 10.5 | 6.8 / 6.5 |
| sense, tt, both temperatures | 4.9 | 2.5 |
| supply, tt, nominal and 5 samples | 20.2 | 8.5 |
| temp, tt | 3.3 | 1.8 |
| ripple, tt | 22.4 | 12.7 |
| model, tt | 3.7 | 3.0 |
| trim, slow / fast, 10 samples | 35.6 / 20.4 | 13.0 / 12.0 |

The "after" column predates two later changes, the chain deck without
`trtol=1` and the start runs with a 400 ps step limit, which the CI table
includes. Every row, corner, sample and fault is kept. The time came from
these changes, each checked on the same extracted netlist against the figures
before it:

| change | check | before | after |
|---|---|---|---|
| KLU in the pair, chain and start decks | one 160 ns pair run at code 64, tt | 31.5 s, ratio 0.033796 | 25.0 s, ratio 0.033787 |
| the trim search starts at code 64 with the drawn slope, then secants, and stops once the code is nearest (three or four pair runs, against five to eight) | trim bench, 10 samples each at slow and fast | codes 35 to 54 and 76 to 100 | the same code on all 20 samples, residual within 0.032 fF, offset within 0.3 fF |
| first pair run at a condition 140 ns instead of 160, later ones 5 periods instead of 6 | sense, supply and temp at tt; supply at slow and fast with 5 samples | S 64.7 / 61.4 kHz/fF; supply 1.37%; temperature 8.89%; mismatch 3.64% / 3.08% | S 65.5 / 61.8; supply 1.20%; temperature 9.05%; mismatch 3.60% / 3.23% |
| runs at other supplies and temperatures cut to 5.5 periods of the trimmed condition's period | the same runs | | |
| chain runs settle half a beat period and count three, instead of one and five | chain at tt and fast, ripple at tt | beat error 0.010% / 0.204%, power 0.1419 / 0.2511 mW, ripple 0.48% | 0.049% / 0.217%, 0.1427 / 0.2517 mW, ripple 0.71% |
| chain deck without `trtol=1` | CI's chain decks at every corner and both ripple decks | beat error 0.014 to 0.253%, ripple 0.71% | 0.037 to 0.204%, ripple 1.21%, f_ref 0.1% higher in both rings |
| start run to 1.3 us, and past 2 us only if a ring has not started; 400 ps step limit | start at tt, slow and fast | 0.907 / 0.891 / 0.922 us | 0.906 / 0.891 / 0.922 us |
| model runs all 140 ns; check run beside the model's gates; quiet run in 0.1 ms gates | model at tt and fast | agreement 0.005% / 0.136% | 0.057% / 0.190% |
| both configurations run at once, the unit tests beside them | CI wall time | | |

The precision of a beat ratio from one pair run is about 5e-5 (0.04 fF of
electrode): step limits from 25 to 100 ps, `reltol` of 5e-5 and 3e-4, the trap
method and windows of 4.5 to 8.5 periods all moved the ratio of one run at
typical by up to 1e-4 and mostly by 5e-5 (scratch copies of one pair run). A
supply or temperature shift is a difference of such ratios, so it moves by up
to 0.25 points between run settings. `bypass` left the run unchanged, and a
200 or 400 ps step limit did not shorten a start run in which the rings run.
The first pair run was not cut below 140 ns: at slow, 120 ns leaves three
rises of the sensing ring, and the ratio moved by up to 1.1e-4. Starting the
chain with the rings half a cycle apart would have saved another 12% of each
chain run, but the sensing ring then ran 0.13% slower for microseconds while
the open bottom plates of its array settled, so the rings start in phase as
before.

## Documents

- `doc/datasheet.rst`: the macro's reference manual, with pins, trim codes,
  counter timing, electrical characteristics, noise and resolution, and curves.
- `doc/design_review.rst`: the findings of the design reviews and the runs that
  cover them.
- `doc/failures.rst`: design failures, with cause and fix.
- `doc/recover_blocks.rst`: the mixer, low-pass and Schmitt trigger.
