import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
FIT_POINTS = 10

# a device's column in the wrdata file of benches/stage_noise.sp
DEVICE_PREFIX = "onoise_n."


class NoiseError(ValueError):
    pass


@dataclass
class Spectrum:
    frequency: np.ndarray
    input: np.ndarray
    output: np.ndarray
    devices: dict


@dataclass
class NoiseFit:
    floor: float
    flicker: float

    def density(self, frequency):
        return self.floor + self.flicker / np.asarray(frequency, dtype=float)

    @property
    def corner(self):
        return self.flicker / self.floor


def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such spectrum file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if len(lines) < 2:
        raise NoiseError(f"{path}: a header and at least one line of data are expected")

    # header
    header = [name.lower() for name in lines[0]]
    if header[:3] != ["frequency", "inoise_spectrum", "onoise_spectrum"]:
        raise NoiseError(f"{path}: header starts {' '.join(header[:3])}, "
                         "expected frequency inoise_spectrum onoise_spectrum")
    names = []
    for column in header[3:]:
        if not column.startswith(DEVICE_PREFIX) or column.count(".") < 3:
            raise NoiseError(f"{path}: {column} is not a device's output noise")
        names.append(column[len(DEVICE_PREFIX):].rsplit(".", 1)[0])
    if not names:
        raise NoiseError(f"{path}: no device columns")
    if len(set(names)) != len(names):
        raise NoiseError(f"{path}: a device is listed twice")

    # data
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise NoiseError(f"{path}: line {number} has {len(fields)} columns, "
                             f"expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}: line {number} is not numeric: {' '.join(fields)}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    if np.any(table < 0):
        raise NoiseError(f"{path}: a negative frequency or density")
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency does not rise from above zero")

    # one-sided V^2/Hz from the V/sqrt(Hz) that ngspice writes
    density = table[:, 1:] ** 2
    output = density[:, 1]
    devices = {name: density[:, 2 + i] for i, name in enumerate(names)}

    # The devices' squares add up to the output's, so a device left out of the
    # deck's wrdata list shows here.
    total = sum(devices.values())
    if np.any(np.abs(total - output) > 1e-3 * output):
        worst = int(np.argmax(np.abs(total - output) / np.maximum(output, 1e-300)))
        raise NoiseError(f"{path}: the devices add up to {total[worst]:.4g} V^2/Hz at "
                         f"{frequency[worst]:.4g} Hz, the output is {output[worst]:.4g}")
    return Spectrum(frequency, density[:, 0], output, devices)


def fit_spectrum(frequency, density):
    # S(f) = A + B/f, least squares on the relative error, which is linear in A and B
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise NoiseError("frequency and density must be 1-d arrays of one length")
    if len(frequency) < FIT_POINTS:
        raise NoiseError(f"{len(frequency)} points, at least {FIT_POINTS} are needed for a fit")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("a frequency or density is not finite")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise NoiseError("frequencies and densities must be positive")

    # columns scaled to one, for conditioning
    columns = np.column_stack([1 / density, 1 / (frequency * density)])
    scale = np.max(np.abs(columns), axis=0)
    solution, *_ = np.linalg.lstsq(columns / scale, np.ones_like(density), rcond=None)
    floor, flicker = solution / scale
    if not flicker > 0:
        raise NoiseError(f"flicker coefficient {flicker:.3g} V^2 is not positive, "
                         "the spectrum does not fall with frequency")
    if not floor > 0:
        raise NoiseError(f"white floor {floor:.3g} V^2/Hz is not positive")
    return NoiseFit(float(floor), float(flicker))


def largest(spectrum, frequency, count=3):
    grid = np.log(spectrum.frequency)
    if not spectrum.frequency[0] <= frequency <= spectrum.frequency[-1]:
        raise NoiseError(f"{frequency:g} Hz is outside the spectrum, "
                         f"{spectrum.frequency[0]:g} to {spectrum.frequency[-1]:g} Hz")
    if count < 1:
        raise NoiseError("count must be at least 1")
    values = {name: float(np.interp(math.log(frequency), grid, density))
              for name, density in spectrum.devices.items()}
    total = sum(values.values())
    if not total > 0:
        raise NoiseError(f"no output noise at {frequency:g} Hz")
    ranked = sorted(values.items(), key=lambda item: item[1], reverse=True)
    return [(name, value / total) for name, value in ranked[:count]]


def period_sensitivity(arrival_slope, start_slope):
    # A trip point moved up by a volt is reached later, and the next swing then
    # starts that much further from where it is headed. The result is in s/V.
    if arrival_slope == 0 or start_slope == 0:
        raise NoiseError("a slope at a trip point is zero")
    if not (math.isfinite(arrival_slope) and math.isfinite(start_slope)):
        raise NoiseError("a slope at a trip point is not finite")
    return 1 / abs(arrival_slope) + 1 / abs(start_slope)


def node_variance(current, slope, temperature_c):
    # kT/C of the loaded node, with C from its charge current and its slope
    if current == 0 or slope == 0:
        raise NoiseError("a trip point has no charge current or no slope")
    capacitance = abs(current / slope)
    return BOLTZMANN * (temperature_c + 273.15) / capacitance


def fractional_noise(period, parts):
    # parts: (sensitivity in s/V, fit of the trip point's input-referred spectrum)
    # S_y(f) = h0 + h/f, one-sided, 1/Hz
    if not period > 0:
        raise NoiseError(f"period {period:g} s is not positive")
    if not parts:
        raise NoiseError("no trip points")
    h0 = sum(sensitivity**2 * fit.floor for sensitivity, fit in parts) / period**2
    h = sum(sensitivity**2 * fit.flicker for sensitivity, fit in parts) / period**2
    return h0, h


def white_jitter(frequency, parts):
    # parts: (sensitivity in s/V, fit, node variance in V^2)
    # The white floor is sampled once a period, so it brings its density over
    # half the ring's frequency.
    if not frequency > 0:
        raise NoiseError(f"ring frequency {frequency:g} Hz is not positive")
    if not parts:
        raise NoiseError("no trip points")
    variance = 0.0
    for sensitivity, fit, node in parts:
        if node < 0:
            raise NoiseError(f"node variance {node:g} V^2 is negative")
        variance += sensitivity**2 * (fit.floor * frequency / 2 + node)
    return math.sqrt(variance)
