import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dhacf import cost, measure, spice, trim

ROOT = Path(__file__).resolve().parent.parent
ELECTRODE = 330e-15
ELECTRODE_STEP = 4e-15
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40, 27, 125)

# Pair runs are counted in periods of the slower ring. The first run at a
# condition is long enough for the slowest corner, and later runs are cut to
# PAIR_PERIODS of the frequency that it found. The rings are kicked from
# .ic, so one and a half periods settle them.
PAIR_FIRST = dict(stop_s=140e-9, skip_s=30e-9)
PAIR_SETTLE = 1.5
PAIR_PERIODS = 5.0
PAIR_NEARBY = 1.1
PAIR_STEP = 50e-12

# chain runs, half a beat period to settle and three to count
# The rings are kicked in phase, and the Schmitt trigger's first edge, about 0.4
# beat periods in, already falls where the later ones do.
CHAIN_SETTLE_PERIODS = 0.5
CHAIN_COUNT_PERIODS = 3.6
CHAIN_MAX_STEP = 100e-12
CHAIN_DECK = ROOT / "benches" / "chain.sp"

# start-up, a first run to 1.3 us, which holds every start seen so far, and
# only if a ring has not started by then a second one just past 2 us, so a late
# start is still measured and a ring that never starts is reported above 2 us
# A running ring holds the step far below the limit, so the limit only sets the
# cost of a quiet supply ramp or a dead ring.
START_DECK = ROOT / "benches" / "start.sp"
START_STOPS = (1.3e-6, 2.05e-6)
START_STEP = 400e-12

# the ring pair on the regulated ring supply from a 1 us ramp, one run past the 2 us
# start-up limit. The reference and the ring supply settle against their mean over
# the last 200 ns, averaged over 25 ns, about one period of the slowest ring, so
# the ring's own ripple does not count. The level with a resistor for the rings is
# the mean over the last microsecond of a 25 us run, long enough for the
# regulator's integrator, which slews at about 0.07 V/us.
RING_SUPPLY_DECK = ROOT / "benches" / "ring_supply.sp"
RING_SUPPLY_STOP = 2.4e-6
RING_SUPPLY_STEP = 100e-12
RING_LINE_DECK = ROOT / "benches" / "ring_supply_line.sp"
RING_LINE_STOP = 25e-6
RING_LINE_STEP = 2e-9
RING_LINE_MEAN = 1e-6
SETTLE_WINDOW = 25e-9
SETTLE_FINAL = 200e-9
SETTLE_TOLERANCE = 0.01

# square ripple, peak to peak, at the bench supply
RIPPLE_VOLTS = 0.05
RIPPLE_HZ = 20e6


class BenchError(RuntimeError):
    pass


class Condition:
    def __init__(self):
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = trim._environment_path(None, "SIGNOFF_HEADER")
        cells = trim._environment_path(None, "SIGNOFF_NETLIST")
        self.netlist = self.folder / "netlist.spice"
        self.netlist.write_text(
            f".include {cells}\n"
            f".include {ROOT / 'circuit' / 'dhacf.spice'}\n")
        self.vdd = trim.supply_voltage(self.header)
        self.temp = header_temperature(self.header)

    def at(self, vdd=None, temp=None):
        if vdd is None and temp is None:
            return self.header
        text = self.header.read_text()
        name = "header"
        if vdd is not None:
            text, count = re.subn(r"(?im)^\s*\.param\s+vdd\s*=.*$", f".param vdd={vdd}", text)
            if count != 1:
                raise BenchError(f"{self.header}: expected one .param vdd line, found {count}")
            name += f"_vdd{vdd}"
        if temp is not None:
            text, count = re.subn(r"(?im)^\s*\.temp\s+.*$", f".temp {temp}", text)
            if count != 1:
                raise BenchError(f"{self.header}: expected one .temp line, found {count}")
            name += f"_temp{temp}"
        path = self.folder / (name.replace(".", "p").replace("-", "m") + ".spice")
        path.write_text(text)
        return path

    def pair(self, header=None, period=None):
        # A period known from a nearby condition lets the first run be cut too,
        # with room for a ring a tenth slower.
        header = header or self.header
        folder = self.folder / Path(header).stem
        lengths = {}
        if period:
            lengths.update(stop_s=PAIR_PERIODS * PAIR_NEARBY * period,
                           skip_s=PAIR_SETTLE * PAIR_NEARBY * period)

        def measure_at(code, electrode_f):
            result = trim.measure_pair(code, electrode_f, folder, header, self.netlist,
                                       max_step_s=PAIR_STEP, **(lengths or PAIR_FIRST))
            if not lengths:
                period = 1 / min(result)
                lengths.update(stop_s=PAIR_PERIODS * period, skip_s=PAIR_SETTLE * period)
            return result
        return measure_at


def header_temperature(header):
    found = re.search(r"(?im)^\s*\.temp\s+([0-9.eE+-]+)", Path(header).read_text())
    if not found:
        raise BenchError(f"{header} sets no temperature")
    return float(found.group(1))


def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


def trimmed(measure_at):
    result = trim.choose_code(lambda code: measure_at(code, ELECTRODE))
    report("code", result.code)
    report("ratio", result.ratio)
    f_ref, f_s = result.measurements[result.code]
    report("pair_f_ref_mhz", f_ref / 1e6)
    report("pair_f_s_mhz", f_s / 1e6)
    return result


def shift_pct(ratios, reference):
    return 100 * (max(ratios) - min(ratios)) / reference


# chain runs

def run_chain(condition, code, beat_hz, name, ripple=False):
    if not beat_hz > 0:
        raise BenchError(f"{name}: f_ref - f_s is {beat_hz / 1e3:.4g} kHz at trim code {code}, "
                         f"the chain needs the reference ring the faster")
    period = 1 / beat_hz
    start = CHAIN_SETTLE_PERIODS * period
    stop = start + CHAIN_COUNT_PERIODS * period
    parameters = dict(electrode=spice.number(ELECTRODE), stop=spice.number(stop),
                      step=spice.number(CHAIN_MAX_STEP), **trim.pin_parameters(code))
    if ripple:
        parameters.update(ripple=spice.number(RIPPLE_VOLTS), ripple_hz=spice.number(RIPPLE_HZ))
    folder = condition.folder / name
    spice.run_bench(CHAIN_DECK, folder, parameters,
                    {"header.spice": condition.header, "netlist.spice": condition.netlist},
                    outputs=["chain.dat"])
    time, vectors = measure.read_wrdata(folder / "chain.dat")
    if len(vectors) != 4:
        raise BenchError(f"{name}: chain.dat holds {len(vectors)} vectors, 4 expected")
    beat, ref_clk, sense_clk, current = vectors.values()
    return chain_figures(time, beat, ref_clk, sense_clk, current, condition.vdd, start, stop)


def chain_figures(time, beat, ref_clk, sense_clk, current, vdd, start, stop):
    band = 0.2 * vdd
    f_ref = measure.frequency(measure.crossings(time, ref_clk, vdd / 2, "rise", band), start)
    f_s = measure.frequency(measure.crossings(time, sense_clk, vdd / 2, "rise", band), start)
    times, directions = measure.edges(time, beat, vdd / 2, band)
    kept = times >= start
    times, directions = times[kept], directions[kept]
    rises = times[directions == 1]
    f_beat = measure.frequency(rises)

    # windows open a quarter period ahead of each rise, so a few percent of drift
    # between the measured and the expected beat does not move an edge across
    expected = 1 / (f_ref - f_s)
    worst_edges = measure.edges_per_beat((times, directions), expected,
                                         rises[0] - expected / 4, rises[-1] + expected / 4)

    window = (time >= start) & (time <= stop)
    span = time[window][-1] - time[window][0]
    power = -vdd * np.trapezoid(current[window], time[window]) / span
    return dict(f_ref=f_ref, f_s=f_s, f_beat=f_beat, edges=worst_edges, periods=len(rises) - 1,
                power=power)


def report_chain(result, prefix=""):
    report(prefix + "f_ref_mhz", result["f_ref"] / 1e6)
    report(prefix + "f_s_mhz", result["f_s"] / 1e6)
    report(prefix + "beat_khz", result["f_beat"] / 1e3)
    report(prefix + "beat_periods", result["periods"])
    report(prefix + "edges_per_beat_worst", result["edges"])


# benches

def bench_chain(condition):
    result = trimmed(condition.pair())
    f_ref, f_s = result.measurements[result.code]
    chain = run_chain(condition, result.code, f_ref - f_s, "chain")
    report_chain(chain)
    report("ratio_chain", 1 - chain["f_s"] / chain["f_ref"])
    report("power_mw", chain["power"] * 1e3)

    # a beat with extra or missing edges has no frequency to compare
    if chain["edges"] != 2:
        print(f"chain: {chain['edges']} output edges in one beat period, so no beat error is given",
              file=sys.stderr)
        return 1
    report("beat_error_pct",
           measure.beat_error_pct(chain["f_beat"], chain["f_ref"], chain["f_s"]))
    return 0


def bench_sense(condition):
    measure_at = condition.pair()
    result = trimmed(measure_at)
    f_ref, f_s = result.measurements[result.code]
    f_ref_step, f_s_step = measure_at(result.code, ELECTRODE + ELECTRODE_STEP)
    beat = f_ref - f_s
    beat_step = f_ref_step - f_s_step
    report("beat_khz", beat / 1e3)
    report("beat_step_khz", beat_step / 1e3)
    report("khz_per_ff", (beat_step - beat) / 1e3 / (ELECTRODE_STEP * 1e15))

    # slope of the sensing period against load, for the loaded-stage share
    report("f_s_step_mhz", f_s_step / 1e6)
    report("period_slope_ps_per_ff",
           measure.period_slope(f_s, f_s_step, ELECTRODE_STEP * 1e15) * 1e12)
    return 0


def bench_supply(condition):
    result = trimmed(condition.pair())
    period = 1 / min(result.measurements[result.code])
    ratios = []
    for vdd in SUPPLIES:
        if abs(vdd - condition.vdd) < 1e-6:
            ratio = result.ratio
        else:
            f_ref, f_s = condition.pair(condition.at(vdd=vdd), period)(result.code, ELECTRODE)
            ratio = trim.beat_ratio(f_ref, f_s)
        report(f"ratio_{int(round(vdd * 100))}", ratio)
        ratios.append(ratio)
    report("ratio_shift_pct", shift_pct(ratios, result.ratio))
    return 0


def bench_temp(condition):
    result = trimmed(condition.pair())
    period = 1 / min(result.measurements[result.code])
    ratios = []
    for temp in TEMPERATURES:
        if abs(temp - condition.temp) < 1e-6:
            ratio = result.ratio
        else:
            f_ref, f_s = condition.pair(condition.at(temp=temp), period)(result.code, ELECTRODE)
            ratio = trim.beat_ratio(f_ref, f_s)
        report(f"ratio_{'m' if temp < 0 else ''}{abs(temp)}c", ratio)
        ratios.append(ratio)
    report("ratio_shift_pct", shift_pct(ratios, result.ratio))
    return 0


def bench_trim(condition):
    measure_at = condition.pair()
    result = trimmed(measure_at)
    stepped = trim.beat_ratio(*measure_at(result.code, ELECTRODE + ELECTRODE_STEP))
    per_ff = trim.ratio_per_ff(result.ratio, stepped, ELECTRODE_STEP * 1e15)
    ratio_mid = trim.beat_ratio(*result.measurements[trim.MID_CODE])
    f_ref = result.measurements[result.code][0]
    report("step_ff", trim.step_ff(result.step, per_ff))
    report("residual_ff", trim.residual_ff(result.ratio, trim.TARGET, per_ff))
    report("offset_ff", trim.offset_ff(ratio_mid, trim.TARGET, per_ff))
    report("gate_cycles", trim.gate_cycles(f_ref))
    return 0


def bench_ripple(condition):
    result = trimmed(condition.pair())
    f_ref, f_s = result.measurements[result.code]
    with ThreadPoolExecutor(2) as pool:
        clean = pool.submit(run_chain, condition, result.code, f_ref - f_s, "clean")
        rippled = pool.submit(run_chain, condition, result.code, f_ref - f_s, "ripple", True)
        clean, rippled = clean.result(), rippled.result()
    report_chain(clean, "clean_")
    report_chain(rippled, "ripple_")
    report("beat_shift_pct", ripple_shift_pct(clean, rippled))
    return 0


def ripple_shift_pct(clean, rippled, where=""):
    # a beat with extra or missing edges has no frequency to compare
    for name, chain in (("clean", clean), ("ripple", rippled)):
        if chain["edges"] != 2:
            raise BenchError(f"{chain['edges']} output edges in one beat period of the {name} run"
                             f"{where}")
    return 100 * abs(rippled["f_beat"] - clean["f_beat"]) / clean["f_beat"]


# DR8: the beat shift under ripple as the trim code moves f_ref, outside CI
RIPPLE_STEPS = (-16, -8, 0, 8, 16)


def bench_ripple_steps(condition):
    measure_at = condition.pair()
    result = trimmed(measure_at)
    codes = [result.code + step for step in RIPPLE_STEPS if 0 <= result.code + step < trim.CODES]
    pairs = {code: result.measurements.get(code) or measure_at(code, ELECTRODE) for code in codes}
    with ThreadPoolExecutor(4) as pool:
        runs = {(code, ripple): pool.submit(run_chain, condition, code, f_ref - f_s,
                                            f"{'ripple' if ripple else 'clean'}_code{code}", ripple)
                for code, (f_ref, f_s) in pairs.items() for ripple in (False, True)}
        runs = {key: run.result() for key, run in runs.items()}
    shifts = []
    for code in codes:
        clean, rippled = runs[(code, False)], runs[(code, True)]
        shift = ripple_shift_pct(clean, rippled, f" at code {code}")
        report(f"f_ref_mhz_code{code}", clean["f_ref"] / 1e6)
        report(f"f_s_mhz_code{code}", clean["f_s"] / 1e6)
        report(f"beat_shift_pct_code{code}", shift)
        shifts.append(shift)
    report("beat_shift_pct_worst", measure.worst(shifts, larger_is_worse=True))
    return 0


def later_start(bench, time, taps, supply, swing):
    # the later ring's start; a ring that has not started is reported at the run
    # length, which fails the row
    starts = [measure.start_time(time, wave, supply) for wave in taps.values()]
    if None in starts:
        stopped = [tap for tap, start in zip(taps, starts) if start is None]
        print(f"{bench}: {', '.join(stopped)} did not swing {swing} within "
              f"{time[-1] * 1e6:.3g} us", file=sys.stderr)
        return time[-1]
    return max(starts)


def start_figures(folder, vdd, name="start.dat"):
    time, vectors = measure.read_wrdata(Path(folder) / name)
    if len(vectors) != 2:
        raise BenchError(f"{name} holds {len(vectors)} vectors, the two ring taps expected")
    return later_start("start", time, vectors, vdd, "rail to rail")


def bench_start(condition):
    for stop in START_STOPS:
        folder = condition.folder / f"start_{stop * 1e9:.0f}ns"
        spice.run_bench(START_DECK, folder,
                        dict(stop=spice.number(stop), step=spice.number(START_STEP)),
                        {"header.spice": condition.header, "netlist.spice": condition.netlist},
                        outputs=["start.dat"])
        started = start_figures(folder, condition.vdd)
        if started < stop - START_STEP:
            break
    report("ring_start_us", started * 1e6)
    return 0


def settled(time, wave, final=None):
    # Against the given final value, or else the run's own, whose trend over the
    # final window must not move by half the band. A supply outside the band at
    # the run's end is reported at the run length.
    if final is None:
        tail = time >= time[-1] - SETTLE_FINAL
        slope = np.polyfit(time[tail], wave[tail], 1)[0]
        final = measure.moving_average(time, wave, SETTLE_FINAL)[1][-1]
        if abs(slope) * SETTLE_FINAL > 0.5 * SETTLE_TOLERANCE * abs(final):
            return time[-1], final
    try:
        return measure.settle_time(time, wave, SETTLE_WINDOW, SETTLE_TOLERANCE, SETTLE_FINAL,
                                   final)
    except measure.MeasurementError as error:
        if "at the record's end" not in str(error):
            raise
        return time[-1], final


def ring_supply_figures(folder, level=None, name="ring_supply.dat"):
    # level is vdd_ring's settled value, from the long run with a resistor
    time, vectors = measure.read_wrdata(Path(folder) / name)
    if len(vectors) != 5:
        raise BenchError(f"{name} holds {len(vectors)} vectors, the two ring taps, the ring "
                         f"supply, the reference and the supply current expected")
    names = list(vectors)
    rail, reference, current = (vectors[name] for name in names[2:])
    started = later_start("ring_supply", time, {name: vectors[name] for name in names[:2]},
                          rail, "across the ring supply")
    tail = time[-1] - SETTLE_FINAL
    mean, ripple = measure.rail_figures(time, rail, tail)
    supply_current = measure.rail_figures(time, -current, tail)[0]
    return dict(started=started, vdd_ring=settled(time, rail, level),
                vref=settled(time, reference),
                level=mean, ripple=ripple, current=supply_current)


def ring_level(folder, name="ring_supply_line.dat"):
    time, vectors = measure.read_wrdata(Path(folder) / name)
    if len(vectors) != 2:
        raise BenchError(f"{name} holds {len(vectors)} vectors, the ring supply and the "
                         f"reference expected")
    return measure.rail_figures(time, list(vectors.values())[0], time[-1] - RING_LINE_MEAN)[0]


def bench_ring_supply(condition):
    # the settled level comes first, from the long runs with a resistor for the rings
    levels = {}
    for vdd in SUPPLIES:
        name = int(round(vdd * 100))
        header = condition.at(vdd=vdd) if abs(vdd - condition.vdd) > 1e-6 else condition.header
        line_folder = condition.folder / f"ring_supply_line_{name}"
        spice.run_bench(RING_LINE_DECK, line_folder,
                        dict(stop=spice.number(RING_LINE_STOP), step=spice.number(RING_LINE_STEP)),
                        {"header.spice": header, "netlist.spice": condition.netlist},
                        outputs=["ring_supply_line.dat"])
        levels[vdd] = ring_level(line_folder)
        report(f"vdd_ring_{name}", levels[vdd])
    report("line_mv", 1e3 * (max(levels.values()) - min(levels.values())))
    own = min(levels, key=lambda vdd: abs(vdd - condition.vdd))

    folder = condition.folder / "ring_supply"
    spice.run_bench(RING_SUPPLY_DECK, folder,
                    dict(stop=spice.number(RING_SUPPLY_STOP), step=spice.number(RING_SUPPLY_STEP)),
                    {"header.spice": condition.header, "netlist.spice": condition.netlist},
                    outputs=["ring_supply.dat"])
    figures = ring_supply_figures(folder, levels[own])
    report("ring_start_us", figures["started"] * 1e6)
    for label in ("vdd_ring", "vref"):
        settle, final = figures[label]
        report(f"{label}_settle_us", settle * 1e6)
        report(f"{label}_final_v", final)
    report("supply_settle_us", 1e6 * max(figures["vdd_ring"][0], figures["vref"][0]))
    report("vdd_ring_end_v", figures["level"])
    report("ring_ripple_mv", figures["ripple"] * 1e3)
    report("supply_current_ua", figures["current"] * 1e6)
    return 0


BENCHES = {
    "ring_supply": bench_ring_supply,
    "start": bench_start,
    "chain": bench_chain,
    "sense": bench_sense,
    "supply": bench_supply,
    "temp": bench_temp,
    "trim": bench_trim,
    "ripple": bench_ripple,
    "ripple_steps": bench_ripple_steps,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dhacf.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    try:
        status = BENCHES[arguments.bench](Condition())
    except (BenchError, trim.TrimError, spice.SimulationError,
            measure.MeasurementError, ValueError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    report("cpu_minutes", cost.cpu_minutes(), 3)
    return status


if __name__ == "__main__":
    sys.exit(main())
