import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dhacf import bench, cost, flicker, logic, measure, noise, spice, trim

ROOT = Path(__file__).resolve().parent.parent
NOISE_DECK = ROOT / "benches" / "stage_noise.sp"
MODEL = ROOT / "model" / "dhacf_model.sv"
GATES_BENCH = ROOT / "model" / "dhacf_gates_tb.sv"
FLICKER = ROOT / "model" / "dhacf_flicker.sv"
COUNTER = [ROOT / "rtl" / "dhacf_counter.sv", ROOT / "rtl" / "dhacf_clock_gate.sv"]

ELECTRODE = bench.ELECTRODE
GATE_S = 1e-3
GATES = 20
QUIET_SHORTER = 10

# fit runs: reference code, sensing code, electrode
# The reference ring is read at the knots of its array table. The sensing ring
# is read at mid-code twice, 50 fF either side of the electrode for its slope,
# and at the top of its own array. Two rings within about 1% of each other pull
# each other's frequency (0.05% at 0.2% apart, at slow and xff with both arrays
# at mid-code), so every run keeps them 2.5% or more apart at every corner.
ELECTRODE_CLEAR = 50e-15
KNOTS = (0, 32, 64, 96, 127)
SENSE_TOP_CODE = trim.SENSE_CODES - 1
FIT_RUNS = {
    "code0": (0, trim.SENSE_MID_CODE, ELECTRODE),
    "code32": (32, trim.SENSE_MID_CODE, ELECTRODE),
    "code64": (64, SENSE_TOP_CODE, ELECTRODE),
    "code96": (96, trim.SENSE_MID_CODE, ELECTRODE + ELECTRODE_CLEAR),
    "code127": (127, trim.SENSE_MID_CODE, ELECTRODE - ELECTRODE_CLEAR),
}

# the run whose loaded-node slopes convert each ring's trip-point noise
SLOPE_RUNS = {"sense": "code32", "ref": "code64"}

# c_ref of the seven-bit design, two 9.93 um cap_cmim plates, kept as an offset
# The drawn c_ref is now two 5.75 um plates, about 101 fF. The constant only
# offsets the reference ring's load, and t0_ref absorbs the difference exactly.
C_REF_DRAWN = 299e-15


class ModelError(RuntimeError):
    pass


@dataclass
class Fit:
    t0_sense: float
    k_sense: float
    sense_step: float
    t0_ref: float
    k_ref: float
    table: tuple

    def array(self, code):
        if not 0 <= code < trim.CODES:
            raise ModelError(f"trim code {code} is outside 0..{trim.CODES - 1}")
        return float(np.interp(code, KNOTS, self.table))

    def sense_array(self, code):
        if not 0 <= code < trim.SENSE_CODES:
            raise ModelError(f"sensing code {code} is outside 0..{trim.SENSE_CODES - 1}")
        return self.sense_step * code

    def period_sense(self, electrode, code=trim.SENSE_MID_CODE):
        return self.t0_sense + self.k_sense * (electrode + self.sense_array(code))

    def period_ref(self, code):
        return self.t0_ref + self.k_ref * (C_REF_DRAWN + self.array(code))

    def ratio(self, code, electrode=ELECTRODE):
        return 1 - self.period_ref(code) / self.period_sense(electrode)

    def trim_code(self, target=trim.TARGET):
        return min(range(trim.CODES), key=lambda code: abs(self.ratio(code) - target))

    def count(self, code, gate_cycles, electrode=ELECTRODE):
        return gate_cycles * (1 - self.period_ref(code) / self.period_sense(electrode))

    def counts_per_farad(self, code, gate_cycles):
        # count = gate_cycles * T_ref * (1/T_ref - 1/T_s), differentiated in the electrode
        period_sense = self.period_sense(ELECTRODE)
        return gate_cycles * self.period_ref(code) * self.k_sense / period_sense**2


def fit(periods):
    # periods: name -> (T_ref, T_s) of the FIT_RUNS
    for name in FIT_RUNS:
        if name not in periods:
            raise ModelError(f"fit run {name} is missing")
        if any(not value > 0 for value in periods[name]):
            raise ModelError(f"fit run {name} has a period that is not positive")

    # sensing ring at mid-code and 330 fF, its slope across 100 fF of electrode,
    # and its array's mean step from mid-code to the top
    sense = float(np.mean([periods[name][1] for name in ("code0", "code32")]))
    k_sense = (periods["code96"][1] - periods["code127"][1]) / (2 * ELECTRODE_CLEAR)
    if k_sense <= 0:
        raise ModelError("the sensing period does not grow with the electrode")
    sense_step = (periods["code64"][1] - sense) / k_sense / (SENSE_TOP_CODE - trim.SENSE_MID_CODE)
    if sense_step <= 0:
        raise ModelError(f"the sensing period does not grow from sensing code "
                         f"{trim.SENSE_MID_CODE} to {SENSE_TOP_CODE}")

    # reference ring
    # It is the sensing ring's cell with nearly the same loaded node, so it takes
    # the sensing ring's slope.
    ref = [periods[f"code{code}"][0] for code in KNOTS]
    if any(later <= earlier for earlier, later in zip(ref, ref[1:])):
        raise ModelError("the reference period does not grow with its trim code")
    k_ref = k_sense
    table = tuple((period - ref[0]) / k_ref for period in ref)

    t0_sense = sense - k_sense * (ELECTRODE + trim.SENSE_MID_CODE * sense_step)
    t0_ref = ref[0] - k_ref * C_REF_DRAWN
    return Fit(t0_sense, k_sense, sense_step, t0_ref, k_ref, table)


# noise at the trip points

@dataclass
class TripPoint:
    level: float
    gain: float
    current: float


def parse_noise_log(text):
    values = {}
    for name in ("trip", "gain", "load_current"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"noise run: {len(found)} values of {name}, one expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ModelError(f"noise run: {name} = {found[0]} is not a number") from None
    if values["gain"] == 0:
        raise ModelError("noise run: stage 1 has no gain at its trip point")
    return TripPoint(values["trip"], values["gain"], values["load_current"])


def trip_slopes(time, node, level, direction, skip):
    # slope of the loaded node where it crosses a trip point, averaged over the run
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    slope = np.gradient(node, time)
    times = measure.level_crossings(time, node, level, direction)
    times = times[times >= skip]
    if len(times) < 2:
        raise ModelError(f"the loaded node crosses {level:.3f} V only {len(times)} times")
    values = np.interp(times, time, slope)
    if direction == "rise" and np.any(values <= 0) or direction == "fall" and np.any(values >= 0):
        raise ModelError("the slope at a trip point has the wrong sign")
    return float(np.mean(np.abs(values)))


@dataclass
class RingNoise:
    frequency: float
    h0: float
    h: float
    jitter: float

    def spectrum(self):
        # the white part as the model draws it, from the period jitter
        return lambda frequency: (flicker.sections_spectrum(self.h)(frequency)
                                  + flicker.white_spectrum(self.h0)(frequency))

    def flicker_part(self):
        return RingNoise(self.frequency, 0.0, self.h, 0.0)

    def white_part(self):
        return RingNoise(self.frequency, self.h0, 0.0, self.jitter)


def ring_noise(frequency, time, node, trips, fits, temperature_c, skip):
    # A trip point moves the period through the node's slope on both sides of
    # it: the arrival, and the start of the next swing from there. The node's
    # kT/C adds to the white part.
    parts, white = [], []
    for point, fit, arrival, start in zip(trips, fits, ("rise", "fall"), ("fall", "rise")):
        arriving = trip_slopes(time, node, point.level, arrival, skip)
        leaving = trip_slopes(time, node, point.level, start, skip)
        sensitivity = noise.period_sensitivity(arriving, leaving)
        parts.append((sensitivity, fit))
        white.append((sensitivity, fit, noise.node_variance(point.current, arriving, temperature_c)))
    _, h = noise.fractional_noise(1 / frequency, parts)
    jitter = noise.white_jitter(frequency, white)
    return RingNoise(frequency, 2 * jitter**2 * frequency, h, jitter)


def phase_noise_dbc(ring, offset):
    # L(df) = f0^2 S_y(df) / (2 df^2), with S_y = h0 + h/df
    return 10 * math.log10(ring.frequency**2 * (ring.h0 + ring.h / offset) / (2 * offset**2))


def count_variance(rings, gate_cycles, period_ratio, gate_s=GATE_S, gates=GATES):
    # The count is gate_cycles (1 - T_ref/T_s), so it moves by gate_cycles
    # T_ref/T_s (y_ref - y_s) with the rings' mean fractional frequencies over
    # the gate. Expected spread of gates consecutive counts, in counts squared.
    return (gate_cycles * period_ratio)**2 * sum(
        flicker.sample_variance(ring.spectrum(), gate_s, gates) for ring in rings)


def count_errors(counts, expected):
    counts = np.asarray(counts, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if counts.shape != expected.shape:
        raise ModelError(f"{len(counts)} counts against {len(expected)} expected")
    return counts - expected


def resolution_af(errors, counts_per_farad):
    # three standard deviations of the reading's error, in attofarads
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 3:
        raise ModelError(f"{len(errors)} gates, at least 3 are needed for a spread")
    if counts_per_farad <= 0:
        raise ModelError("the count does not grow with the electrode")
    return 3 * float(np.std(errors, ddof=1)) / counts_per_farad * 1e18


# icarus run of the model and the counter

def parse_gates_log(text, gates):
    counts = [int(value) for value in re.findall(r"^count = (\d+)\s*$", text, re.MULTILINE)]
    found = re.findall(r"^beat_hz = (\S+)\s*$", text, re.MULTILINE)
    if len(counts) != gates:
        raise ModelError(f"model run: {len(counts)} counts, {gates} expected")
    if len(found) != 1:
        raise ModelError(f"model run: {len(found)} beat frequencies, one expected")
    try:
        beat = float(found[0])
    except ValueError:
        raise ModelError(f"model run: beat_hz = {found[0]} is not a number") from None
    if not beat > 0:
        raise ModelError(f"model run: beat of {beat:g} Hz")
    return counts, beat


def run_gates(folder, fit, code, gate_cycles, jitter_ref, jitter_sense, seed, gates=GATES,
              electrode_step=0.0, flicker_ref=0.0, flicker_sense=0.0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = dict(T0_SENSE=fit.t0_sense, K_SENSE=fit.k_sense, T0_REF=fit.t0_ref,
                      K_REF=fit.k_ref, C_REF=C_REF_DRAWN, SENSE_STEP=fit.sense_step,
                      **{f"ARRAY_{code}": value for code, value in zip(KNOTS[1:], fit.table[1:])},
                      JITTER_SENSE=jitter_sense, JITTER_REF=jitter_ref,
                      FLICKER_SENSE=flicker_sense, FLICKER_REF=flicker_ref, ELECTRODE=ELECTRODE,
                      ELECTRODE_STEP=electrode_step)
    command = [logic.tool("iverilog"), "-g2012", "-o", "gates.vvp", "-s", "dhacf_gates_tb"]
    command += [f"-Pdhacf_gates_tb.{name}={value:.9e}" for name, value in parameters.items()]
    command += [f"-Pdhacf_gates_tb.{name}={value}" for name, value in
                dict(TRIM_REF=code, GATE_CYCLES=gate_cycles, GATES=gates, SEED=seed).items()]
    command += [str(GATES_BENCH), str(MODEL), str(FLICKER), *map(str, COUNTER),
                *map(str, logic.copy_kit(folder))]
    logic.run(command, folder / "iverilog.log", folder)
    output = logic.run([logic.tool("vvp"), "-n", "gates.vvp"], folder / "vvp.log", folder)
    return parse_gates_log(output, gates)


# the bench

def noise_run(condition, level, fstop):
    folder = condition.folder / f"noise_{'upper' if level else 'lower'}"
    text = spice.run_bench(NOISE_DECK, folder, dict(level=level, fstop=spice.number(fstop)),
                           {"header.spice": condition.header,
                            "ring_osc.spice": ROOT / "circuit" / "ring_osc.spice",
                            "tap_buffer.spice": ROOT / "circuit" / "tap_buffer.spice"},
                           outputs=["spectrum.dat"])
    return parse_noise_log(text), noise.read_spectrum(folder / "spectrum.dat")


def report_spectrum(name, spectrum):
    fitted = noise.fit_spectrum(spectrum.frequency, spectrum.input)
    bench.report(f"{name}_flicker_uv_1hz", math.sqrt(fitted.flicker) * 1e6)
    bench.report(f"{name}_floor_nv", math.sqrt(fitted.floor) * 1e9)
    for frequency, label in ((10.0, "10hz"), (1e6, "1mhz")):
        for device, share in noise.largest(spectrum, frequency):
            bench.report(f"{name}_share_{label}_{device.replace('.', '_')}", share, 3)
    return fitted


def bench_model(condition):
    folder = condition.folder / "fit"

    # Every transistor run of the model is one length, so the numerical error of
    # each ring's period is nearly the same in all of them and cancels in the beat.
    def pair(name):
        code_ref, code_sense, electrode = FIT_RUNS[name]
        return trim.measure_pair(code_ref, electrode, folder, condition.header,
                                 condition.netlist, code_sense=code_sense,
                                 max_step_s=bench.PAIR_STEP, **bench.PAIR_FIRST)

    with ThreadPoolExecutor(len(FIT_RUNS)) as pool:
        runs = {name: pool.submit(pair, name) for name in FIT_RUNS}
        frequencies = {name: run.result() for name, run in runs.items()}
    model = fit({name: (1 / f_ref, 1 / f_s) for name, (f_ref, f_s) in frequencies.items()})
    bench.report("t0_sense_ns", model.t0_sense * 1e9)
    bench.report("k_sense_ps_per_ff", model.k_sense * 1e-3)
    bench.report("sense_step_ff", model.sense_step * 1e15)
    bench.report("t0_ref_ns", model.t0_ref * 1e9)
    bench.report("k_ref_ps_per_ff", model.k_ref * 1e-3)
    for code, value in zip(KNOTS[1:], model.table[1:]):
        bench.report(f"array_{code}_ff", value * 1e15)

    # noise of stage 1 at both trip points
    with ThreadPoolExecutor(2) as pool:
        trips = [pool.submit(noise_run, condition, level, max(frequencies["code64"]) / 2)
                 for level in (1, 0)]
        (upper, upper_spectrum), (lower, lower_spectrum) = (run.result() for run in trips)

    # stage 1 at both trip points, input-referred
    bench.report("upper_trip_v", upper.level)
    bench.report("lower_trip_v", lower.level)
    fits = (report_spectrum("upper", upper_spectrum), report_spectrum("lower", lower_spectrum))

    # each ring's noise, through its loaded node's slopes, the sensing ring at
    # mid-code and the reference at code 64
    rings, allan = {}, {}
    for ring, node, side in (("sense", "v(electrode)", 1), ("ref", "v(xdut.xpair.load_r)", 0)):
        name = SLOPE_RUNS[ring]
        code_ref, code_sense, electrode = FIT_RUNS[name]
        time, nodes = measure.read_wrdata(
            trim.pair_folder(folder, code_ref, electrode, code_sense) / "nodes.dat",
            names=["v(electrode)", "v(xdut.xpair.load_r)"])
        frequency = frequencies[name][side]
        rings[ring] = ring_noise(frequency, time, nodes[node], (upper, lower), fits,
                                 condition.temp, bench.PAIR_FIRST["skip_s"])
        allan[ring] = flicker.allan_variance(rings[ring].spectrum(), GATE_S)
        bench.report(f"jitter_{ring}_ps", rings[ring].jitter * 1e12)
        bench.report(f"h0_{ring}", rings[ring].h0)
        bench.report(f"h_{ring}", rings[ring].h)
        bench.report(f"frequency_{ring}_mhz", frequency / 1e6)
        bench.report(f"allan_{ring}_ppm", math.sqrt(allan[ring]) * 1e6)
    bench.report("phase_noise_ref_dbc_1khz", phase_noise_dbc(rings["ref"], 1e3))
    bench.report("phase_noise_ref_dbc_1mhz", phase_noise_dbc(rings["ref"], 1e6))

    # The model picks its own code, and the transistors run at that code beside
    # the model's gates. The electrode steps by a twentieth of a count after each
    # gate, so the fraction of a count that a gate cannot show is spread over the
    # gates and the spread holds the quantization, as for particles of any size.
    # The noisy run gives a record of 1 ms gates. The quiet run gives the beat and
    # the quantization alone, with gates of a tenth of the length, because a
    # count's quantization does not depend on the gate's length.
    code = model.trim_code()
    gate_cycles = trim.gate_cycles(1 / model.period_ref(code), GATE_S)
    per_farad = model.counts_per_farad(code, gate_cycles)
    step = 1 / (GATES * per_farad)
    expected = [model.count(code, gate_cycles, ELECTRODE + gate * step) for gate in range(GATES)]
    quiet_cycles = round(gate_cycles / QUIET_SHORTER)
    quiet_step = 1 / (GATES * model.counts_per_farad(code, quiet_cycles))
    quiet_expected = [model.count(code, quiet_cycles, ELECTRODE + gate * quiet_step)
                      for gate in range(GATES)]
    noisy = dict(jitter_ref=rings["ref"].jitter, jitter_sense=rings["sense"].jitter,
                 flicker_ref=rings["ref"].h, flicker_sense=rings["sense"].h)
    with ThreadPoolExecutor(3) as pool:
        check = pool.submit(trim.measure_pair, code, ELECTRODE, condition.folder / "check",
                            condition.header, condition.netlist, max_step_s=bench.PAIR_STEP,
                            **bench.PAIR_FIRST)
        quiet = pool.submit(run_gates, condition.folder / "gates_quiet", model, code, quiet_cycles,
                            0.0, 0.0, seed=1, electrode_step=quiet_step)
        record = pool.submit(run_gates, condition.folder / "gates", model, code, gate_cycles,
                             seed=1, electrode_step=step, **noisy)
        (quiet_counts, beat), (counts, _) = quiet.result(), record.result()
        f_ref, f_s = check.result()
    quantization = count_errors(quiet_counts, quiet_expected)
    errors = count_errors(counts, expected)

    # expected spread: the rings' noise from their sections and white parts, and
    # the quantization of the quiet run
    period_ratio = model.period_ref(code) / model.period_sense(ELECTRODE)
    noise_variance = count_variance(rings.values(), gate_cycles, period_ratio)
    flicker_variance = count_variance([ring.flicker_part() for ring in rings.values()],
                                      gate_cycles, period_ratio)
    spread = math.sqrt(noise_variance + float(np.var(quantization, ddof=1)))

    bench.report("code", code)
    bench.report("gate_cycles", gate_cycles)
    bench.report("f_ref_mhz", f_ref / 1e6)
    bench.report("f_s_mhz", f_s / 1e6)
    bench.report("beat_transistor_khz", (f_ref - f_s) / 1e3)
    bench.report("beat_model_khz", beat / 1e3)
    bench.report("beat_error_pct", measure.beat_error_pct(beat, f_ref, f_s))
    bench.report("beat_allan_hz", math.sqrt(sum(
        rings[ring].frequency**2 * allan[ring] for ring in rings)))
    bench.report("count_first", counts[0])
    bench.report("count_error_sigma", spread)
    bench.report("count_error_sigma_record", float(np.std(errors, ddof=1)))
    bench.report("count_error_sigma_quantization", float(np.std(quantization, ddof=1)))
    bench.report("sensitivity_khz_per_ff", per_farad / GATE_S * 1e-18)
    bench.report("resolution_record_af", resolution_af(errors, per_farad))
    bench.report("resolution_flicker_af", 3 * math.sqrt(flicker_variance) / per_farad * 1e18)
    bench.report("resolution_quantization_af", resolution_af(quantization, per_farad))
    bench.report("resolution_af", 3 * spread / per_farad * 1e18)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dhacf.model")
    parser.parse_args(argv)
    try:
        status = bench_model(bench.Condition())
    except (ModelError, logic.LogicError, bench.BenchError, trim.TrimError, spice.SimulationError,
            measure.MeasurementError, noise.NoiseError, flicker.FlickerError,
            ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    bench.report("cpu_minutes", cost.cpu_minutes(), 3)
    return status


if __name__ == "__main__":
    sys.exit(main())
