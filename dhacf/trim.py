import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from dhacf import measure as measurement
from dhacf import spice

TARGET = 0.04
GATE_LIMIT = 2**18 - 1

# reference array, tr0..tr6
CODES = 128
MID_CODE = 64

# sensing array, ts0..ts4
SENSE_BITS = 5
SENSE_CODES = 2**SENSE_BITS
SENSE_MID_CODE = 16


class TrimError(RuntimeError):
    pass


@dataclass
class TrimResult:
    code: int
    ratio: float
    step: float
    measurements: dict = field(default_factory=dict)


def beat_ratio(f_ref, f_s):
    if f_ref <= 0:
        raise TrimError(f"reference frequency {f_ref:g} Hz is not positive")
    return (f_ref - f_s) / f_ref


# ratio against reference code, as drawn: the fenced array adds about 1.0 fF a
# code at typical, 1.14 fF with wcs caps and 0.87 fF with bcs, and each fF on the
# reference node lowers the ratio by about 1.6e-3. The slow corner trims below
# mid-code and the fast corner above it.
SLOPE_BELOW = -1.8e-3
SLOPE_ABOVE = -1.4e-3
SURE = 1 / 3


def choose_code(measure, target=TARGET, start=MID_CODE, walk=4):
    measurements = {}

    def ratio_at(code):
        if code not in measurements:
            measurements[code] = tuple(measure(code))
        return beat_ratio(*measurements[code])

    def nearest(count):
        return sorted(measurements, key=lambda code: abs(ratio_at(code) - target))[:count]

    # first guess from the drawn slope on the side of the target
    ratio = ratio_at(start)
    slope = SLOPE_BELOW if ratio < target else SLOPE_ABOVE
    guess = _clamp(round(start + (target - ratio) / slope))

    # then secants through the two codes nearest the target, until the code that
    # one points to has been measured
    for _ in range(walk):
        if guess in measurements:
            break
        ratio_at(guess)
        best, other = nearest(2)
        slope = _secant(best, other, ratio_at)
        guess = _clamp(round(best + (target - ratio_at(best)) / slope))

    # The code is the nearest once the target lies within a third of a step of
    # it, because no step of the drawn array is under two thirds of the mean step
    # about it, or once the target lies between it and a measured neighbour.
    # Otherwise the neighbour on the target's side is measured too.
    for _ in range(walk):
        best = nearest(1)[0]
        error = ratio_at(best) - target
        toward = best - 1 if error * slope > 0 else best + 1
        if abs(error) <= SURE * abs(slope) or not 0 <= toward < CODES or toward in measurements:
            break
        ratio_at(toward)
    best = nearest(1)[0]
    return TrimResult(best, ratio_at(best), _local_step(best, measurements, ratio_at),
                      measurements)


def _clamp(code):
    return min(max(code, 0), CODES - 1)


def _secant(first, second, ratio_at):
    slope = (ratio_at(first) - ratio_at(second)) / (first - second)
    if slope == 0:
        raise TrimError(f"beat ratio {ratio_at(first):.5f} does not move between codes "
                        f"{second} and {first}")
    return slope


def _local_step(code, measurements, ratio_at):
    # ratio change a code, from the measured code nearest the chosen one
    others = [other for other in measurements if other != code]
    if not others:
        return 0.0
    other = min(others, key=lambda other: abs(other - code))
    return (ratio_at(code) - ratio_at(other)) / (code - other)


def ratio_per_ff(ratio_nominal, ratio_stepped, step_ff=4.0):
    return (ratio_stepped - ratio_nominal) / step_ff


def residual_ff(ratio, target, ratio_per_ff):
    if ratio_per_ff <= 0:
        raise TrimError(
            f"beat ratio moves {ratio_per_ff:.3g} per fF of electrode, it must rise with the electrode")
    return abs(ratio - target) / ratio_per_ff


def offset_ff(ratio_mid, target, ratio_per_ff):
    return residual_ff(ratio_mid, target, ratio_per_ff)


def step_ff(step, ratio_per_ff):
    return residual_ff(step, 0.0, ratio_per_ff)


def gate_cycles(f_ref, gate_s=1e-3):
    cycles = round(f_ref * gate_s)
    if cycles < 1:
        raise ValueError(f"gate of {gate_s:g} s holds no cycle of {f_ref:g} Hz")
    if cycles > GATE_LIMIT:
        raise ValueError(
            f"gate of {gate_s:g} s at {f_ref / 1e6:.3f} MHz needs {cycles} cycles, "
            f"gate_cycles holds at most {GATE_LIMIT}")
    return cycles


def procedure(measure_at, target=TARGET, electrode_f=330e-15, step_f=4e-15):
    result = choose_code(lambda code: measure_at(code, electrode_f), target)
    f_ref, f_s = result.measurements[result.code]

    # electrode step at the chosen code
    stepped = beat_ratio(*measure_at(result.code, electrode_f + step_f))
    slope = ratio_per_ff(result.ratio, stepped, step_f * 1e15)

    # untrimmed
    if MID_CODE not in result.measurements:
        result.measurements[MID_CODE] = tuple(measure_at(MID_CODE, electrode_f))
    ratio_mid = beat_ratio(*result.measurements[MID_CODE])

    return {
        "code": result.code,
        "step_ff": step_ff(result.step, slope),
        "residual_ff": residual_ff(result.ratio, target, slope),
        "offset_ff": offset_ff(ratio_mid, target, slope),
        "gate_cycles": gate_cycles(f_ref),
        "f_ref_mhz": f_ref / 1e6,
        "f_s_mhz": f_s / 1e6,
        "ratio": result.ratio,
    }


def bits(code, count=7):
    if not 0 <= code < 2**count:
        raise TrimError(f"trim code {code} is outside 0..{2**count - 1}")
    return [(code >> k) & 1 for k in range(count)]


def supply_voltage(header):
    text = Path(header).read_text()
    found = re.search(r"^\s*\.param\s+.*\bvdd\s*=\s*([0-9.eE+-]+)", text,
                      re.IGNORECASE | re.MULTILINE)
    if found:
        return float(found.group(1))
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    raise TrimError(f"{header} sets no vdd and SIGNOFF_VDD is unset")


def _environment_path(value, variable):
    value = value or os.environ.get(variable)
    if not value:
        raise TrimError(f"{variable} is not set")
    path = Path(value).resolve()
    if not path.is_file():
        raise TrimError(f"{variable} names {path}, which does not exist")
    return path


PAIR_DECK = Path(__file__).resolve().parent.parent / "benches" / "pair.sp"


def pin_parameters(code_ref, code_sense=SENSE_MID_CODE):
    if not 0 <= code_sense < SENSE_CODES:
        raise TrimError(f"sensing code {code_sense} is outside 0..{SENSE_CODES - 1}")
    parameters = {f"ts{k}": bit for k, bit in enumerate(bits(code_sense, SENSE_BITS))}
    parameters.update({f"tr{k}": bit for k, bit in enumerate(bits(code_ref))})
    return parameters


def pair_folder(folder, code_ref, electrode_f, code_sense=SENSE_MID_CODE):
    name = f"pair_code{code_ref}_electrode{electrode_f * 1e15:.3f}ff".replace(".", "p")
    if code_sense != SENSE_MID_CODE:
        name += f"_sense{code_sense}"
    return Path(folder) / name


def measure_pair(code_ref, electrode_f, folder, header=None, netlist=None, vdd=None,
                 stop_s=160e-9, skip_s=30e-9, max_step_s=50e-12,
                 code_sense=SENSE_MID_CODE):
    header = _environment_path(header, "SIGNOFF_HEADER")
    netlist = _environment_path(netlist, "SIGNOFF_NETLIST")
    if vdd is None:
        vdd = supply_voltage(header)
    run_folder = pair_folder(folder, code_ref, electrode_f, code_sense)
    name = run_folder.name

    parameters = dict(electrode=spice.number(electrode_f), stop=spice.number(stop_s),
                      step=spice.number(max_step_s), **pin_parameters(code_ref, code_sense))
    spice.run_bench(PAIR_DECK, run_folder, parameters,
                    {"header.spice": header, "netlist.spice": netlist}, outputs=["pair.dat", "nodes.dat"])

    time, vectors = measurement.read_wrdata(run_folder / "pair.dat",
                                            names=["v(ref_clk)", "v(sense_clk)"])
    band = 0.1 * vdd
    frequencies = []
    for vector in ("v(ref_clk)", "v(sense_clk)"):
        rises = measurement.crossings(time, vectors[vector], vdd / 2, "rise", band)
        try:
            frequencies.append(measurement.frequency(rises, skip_s))
        except measurement.MeasurementError as error:
            raise spice.SimulationError(f"{name}: {vector}: {error}") from None
    return tuple(frequencies)
