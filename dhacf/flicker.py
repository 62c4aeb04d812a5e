import math
import re
from pathlib import Path

import numpy as np

from dhacf import logic

ROOT = Path(__file__).resolve().parent.parent
FLICKER = ROOT / "model" / "dhacf_flicker.sv"
FLICKER_BENCH = ROOT / "model" / "dhacf_flicker_tb.sv"

# sections of dhacf_flicker, 1 Hz to 10 kHz at two a decade
F_LOW = 1.0
DECADES = 4
PER_DECADE = 2
UPDATE_S = 1e-6
GATE_S = 1e-3

# integration grid in x = pi f tau
# Below x = 1 the grid is logarithmic. Above it the kernels oscillate with a
# period of pi / count in x, so the step is fixed at a fraction of that period.
# The grid stops at X_HIGH, where a white spectrum has less than 1e-3 of its
# Allan variance left beyond the grid.
X_LOW = 1e-6
X_HIGH = 2000.0
POINTS_PER_DECADE = 100
STEPS_PER_PERIOD = 64


class FlickerError(RuntimeError):
    pass


# sections and spectra

def sections(h, f_low=F_LOW, decades=DECADES, per_decade=PER_DECADE):
    # corners (Hz) and the variance of every section, as in dhacf_flicker.sv
    if not h >= 0:
        raise FlickerError(f"h = {h} is not a flicker level")
    if decades < 0 or per_decade < 1 or not f_low > 0:
        raise FlickerError(f"no sections for f_low = {f_low}, {decades} decades, "
                           f"{per_decade} a decade")
    corners = f_low * 10.0 ** (np.arange(decades * per_decade + 1) / per_decade)
    return corners, h * math.log(10) / per_decade


def sections_spectrum(h, f_low=F_LOW, decades=DECADES, per_decade=PER_DECADE):
    corners, variance = sections(h, f_low, decades, per_decade)

    def spectrum(frequency):
        frequency = np.asarray(frequency, dtype=float)[..., None]
        return np.sum(2 * variance / (np.pi * corners) / (1 + (frequency / corners)**2), axis=-1)

    return spectrum


def white_spectrum(h0):
    if not h0 >= 0:
        raise FlickerError(f"h0 = {h0} is not a white level")
    return lambda frequency: np.full(np.shape(frequency), float(h0))


# variances from a one-sided spectrum S_y(f)

def integration_grid(count):
    low = np.geomspace(X_LOW, 1.0, int(POINTS_PER_DECADE * -math.log10(X_LOW)) + 1)
    high = np.arange(1.0, X_HIGH, math.pi / count / STEPS_PER_PERIOD)
    return np.concatenate([low, high[1:], [X_HIGH]])


def integrate(spectrum, tau, kernel, count):
    if not tau > 0:
        raise FlickerError(f"tau = {tau} s is not positive")
    x = integration_grid(count)
    frequency = x / (np.pi * tau)
    values = np.asarray(spectrum(frequency), dtype=float) * kernel(x)
    if not np.all(np.isfinite(values)):
        raise FlickerError("the spectrum is not finite on the grid")
    return float(np.sum((values[1:] + values[:-1]) * np.diff(frequency)) / 2)


def allan_variance(spectrum, tau):
    return integrate(spectrum, tau, lambda x: 2 * np.sin(x)**4 / x**2, 1)


def sample_variance(spectrum, tau, count):
    # expected variance of count contiguous means over tau each (Barnes)
    if count < 2 or count != int(count):
        raise FlickerError(f"{count} samples, a whole number of at least 2 is needed")

    def kernel(x):
        sine = np.sin(x)
        # the ratio goes to one where sin(x) does
        tiny = np.abs(sine) < 1e-12
        ratio = np.sin(count * x) / (count * np.where(tiny, 1.0, sine))
        ratio = np.where(tiny, 1.0, ratio)
        return count / (count - 1) * (sine / x)**2 * (1 - ratio**2)

    return integrate(spectrum, tau, kernel, count)


# a record of window means

def allan_deviation(means):
    means = np.asarray(means, dtype=float)
    if means.ndim != 1 or len(means) < 2:
        raise FlickerError(f"{means.size} means, at least 2 are needed")
    if not np.all(np.isfinite(means)):
        raise FlickerError("a window mean is not finite")
    return math.sqrt(np.mean(np.diff(means)**2) / 2)


def matches_flicker(allan_dev, h, tolerance=0.2):
    # flicker fm: sigma_y^2 = 2 ln2 h at every tau
    if not h > 0:
        raise FlickerError(f"h = {h} is not a flicker level")
    if not math.isfinite(allan_dev) or allan_dev < 0:
        raise FlickerError(f"Allan deviation of {allan_dev}")
    return abs(allan_dev / math.sqrt(2 * math.log(2) * h) - 1) <= tolerance


# icarus run of dhacf_flicker

def parse_flicker_log(text, windows):
    lines = [line.strip() for line in text.splitlines()]
    means = []
    for line in (line for line in lines if line.startswith("mean")):
        found = re.fullmatch(r"mean = (\S+)", line)
        if not found:
            raise FlickerError(f"flicker run: garbled line {line!r}")
        try:
            means.append(float(found.group(1)))
        except ValueError:
            raise FlickerError(f"flicker run: mean = {found.group(1)} is not a number") from None
    if not all(math.isfinite(value) for value in means):
        raise FlickerError("flicker run: a mean is not finite")
    counted = [line for line in lines if line.startswith("windows")]
    if len(counted) != 1:
        raise FlickerError(f"flicker run: {len(counted)} window counts, one expected")
    found = re.fullmatch(r"windows = (\d+)", counted[0])
    if not found:
        raise FlickerError(f"flicker run: garbled line {counted[0]!r}")
    if len(means) != windows or int(found.group(1)) != windows:
        raise FlickerError(f"flicker run: {len(means)} means and a count of "
                           f"{found.group(1)}, {windows} expected")
    return means


def run_flicker(folder, h, gates, gate_s=GATE_S, seed=1, f_low=F_LOW, decades=DECADES,
                per_decade=PER_DECADE, update_s=UPDATE_S):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sections(h, f_low, decades, per_decade)
    reals = dict(H=h, F_LOW=f_low, UPDATE_S=update_s, GATE_S=gate_s)
    integers = dict(DECADES=decades, PER_DECADE=per_decade, GATES=gates, SEED=seed)
    try:
        command = [logic.tool("iverilog"), "-g2012", "-o", "flicker.vvp", "-s", "dhacf_flicker_tb"]
        command += [f"-Pdhacf_flicker_tb.{name}={value:.9e}" for name, value in reals.items()]
        command += [f"-Pdhacf_flicker_tb.{name}={value}" for name, value in integers.items()]
        command += [str(FLICKER_BENCH), str(FLICKER)]
        logic.run(command, folder / "iverilog.log", folder)
        output = logic.run([logic.tool("vvp"), "-n", "flicker.vvp"], folder / "vvp.log", folder)
    except logic.LogicError as error:
        raise FlickerError(f"flicker run: {error}") from None
    return parse_flicker_log(output, gates)
