import math

import numpy as np
import pytest

from dhacf import noise
from dhacf.noise import NoiseError, NoiseFit, Spectrum

# a stand-in of the noise deck's spectrum.dat: S_in = 4e-16 + 1e-10/f V^2/Hz,
# a gain of 25 to the output, and each device a fixed part of the flicker and
# of the floor
FLOOR = 4e-16
FLICKER = 1e-10
GAIN = 25.0
PARTS = {
    "xring.xn1": (0.7, 0.1),
    "xring.xp1": (0.2, 0.5),
    "xring.xn2": (0.1, 0.3),
    "xtap.xn1": (0.0, 0.1),
    "xring.xr1": (0.0, 0.0),
}
MODELS = {"xring.xr1": "nr1"}


def spectrum_text(leave_out=()):
    # as ngspice's wrdata writes it, in V/sqrt(Hz)
    frequency = np.logspace(0, 7, 71)
    names = [name for name in PARTS if name not in leave_out]
    header = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    header += [f"onoise_n.{name}.{MODELS.get(name, 'nsg13_lv_nmos')}" for name in names]
    columns = [frequency, np.sqrt(FLOOR + FLICKER / frequency),
               GAIN * np.sqrt(FLOOR + FLICKER / frequency)]
    columns += [GAIN * np.sqrt(PARTS[name][0] * FLICKER / frequency + PARTS[name][1] * FLOOR)
                for name in names]
    lines = [" " + " ".join(f"{name:<17s}" for name in header)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) + " "
              for row in np.column_stack(columns)]
    return "\n".join(lines) + "\n"


@pytest.fixture
def spectrum_file(tmp_path):
    path = tmp_path / "spectrum.dat"
    path.write_text(spectrum_text())
    return path


def spoiled(tmp_path, how):
    lines = spectrum_text().splitlines(keepends=True)
    if how == "garbled":
        lines[30] = lines[30].replace("e-", "e-x", 1)
    elif how == "backwards":
        lines[20], lines[21] = lines[21], lines[20]
    elif how == "missing_device":
        lines = spectrum_text(leave_out=("xring.xn2",)).splitlines(keepends=True)
    else:
        return tmp_path / "absent.dat"
    path = tmp_path / f"{how}.dat"
    path.write_text("".join(lines))
    return path


# spectrum files

def test_read_spectrum_known_answer(spectrum_file):
    spectrum = noise.read_spectrum(spectrum_file)
    frequency = spectrum.frequency
    assert len(frequency) == 71
    assert frequency[0] == pytest.approx(1.0)
    assert frequency[-1] == pytest.approx(1e7)
    assert spectrum.input == pytest.approx(FLOOR + FLICKER / frequency, rel=1e-8)
    assert spectrum.output == pytest.approx(GAIN**2 * (FLOOR + FLICKER / frequency), rel=1e-8)
    assert list(spectrum.devices) == list(PARTS)
    for name, (flicker, floor) in PARTS.items():
        expected = GAIN**2 * (flicker * FLICKER / frequency + floor * FLOOR)
        assert spectrum.devices[name] == pytest.approx(expected, rel=1e-8, abs=1e-30)


def test_fit_recovers_floor_and_flicker(spectrum_file):
    spectrum = noise.read_spectrum(spectrum_file)
    fit = noise.fit_spectrum(spectrum.frequency, spectrum.input)
    assert fit.floor == pytest.approx(FLOOR, rel=0.01)
    assert fit.flicker == pytest.approx(FLICKER, rel=0.01)
    assert fit.corner == pytest.approx(FLICKER / FLOOR, rel=0.02)


def test_fit_of_the_output_carries_the_gain(spectrum_file):
    spectrum = noise.read_spectrum(spectrum_file)
    fit = noise.fit_spectrum(spectrum.frequency, spectrum.output)
    assert fit.floor == pytest.approx(GAIN**2 * FLOOR, rel=0.01)
    assert fit.flicker == pytest.approx(GAIN**2 * FLICKER, rel=0.01)


@pytest.mark.parametrize("how, match", [
    ("garbled", "line 31"),
    ("backwards", "does not rise"),
    ("missing_device", "add up"),
    ("absent", "no such"),
])
def test_read_spectrum_refuses_bad_files(tmp_path, how, match):
    with pytest.raises(NoiseError, match=match):
        noise.read_spectrum(spoiled(tmp_path, how))


@pytest.mark.parametrize("old, new, match", [
    ("1.5811388301e-07", "-1.5811388301e-07", "negative"),
    ("1.5811388301e-07", "nan", "not finite"),
    ("onoise_spectrum", "onoise_total", "header"),
    ("onoise_n.xtap.xn1.nsg13_lv_nmos", "v(xtap.xn1)", "not a device"),
    ("onoise_n.xring.xn2.nsg13_lv_nmos", "onoise_n.xring.xn1.nsg13_lv_nmos_flicker",
     "twice"),
])
def test_read_spectrum_refuses_bad_values(tmp_path, old, new, match):
    text = spectrum_text()
    assert old in text
    path = tmp_path / "spoiled.dat"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(NoiseError, match=match):
        noise.read_spectrum(path)


def test_read_spectrum_refuses_a_header_alone(tmp_path):
    path = tmp_path / "spectrum.dat"
    path.write_text(spectrum_text().splitlines()[0] + "\n")
    with pytest.raises(NoiseError):
        noise.read_spectrum(path)


# fits

def test_fit_refuses_a_rising_spectrum():
    frequency = np.logspace(0, 7, 71)
    with pytest.raises(NoiseError, match="flicker"):
        noise.fit_spectrum(frequency, FLOOR * (1 + frequency / 1e5))


def test_fit_refuses_a_spectrum_steeper_than_flicker():
    # 1/f^2 fitted with A + B/f leaves a negative floor
    frequency = np.logspace(0, 7, 71)
    with pytest.raises(NoiseError, match="floor"):
        noise.fit_spectrum(frequency, FLICKER / frequency**2)


def test_fit_needs_ten_points():
    frequency = np.logspace(0, 7, 9)
    with pytest.raises(NoiseError, match="at least 10"):
        noise.fit_spectrum(frequency, FLOOR + FLICKER / frequency)


def test_fit_refuses_a_zero_density():
    frequency = np.logspace(0, 7, 71)
    density = FLOOR + FLICKER / frequency
    density[5] = 0
    with pytest.raises(NoiseError, match="positive"):
        noise.fit_spectrum(frequency, density)


# largest contributions

def test_largest_from_the_file(spectrum_file):
    spectrum = noise.read_spectrum(spectrum_file)

    # flicker at 10 Hz, 1e-11 against a floor of 4e-16
    low = noise.largest(spectrum, 10)
    total = 1e-11 + FLOOR
    assert [name for name, _ in low] == ["xring.xn1", "xring.xp1", "xring.xn2"]
    assert [share for _, share in low] == pytest.approx(
        [(0.7e-11 + 0.1 * FLOOR) / total, (0.2e-11 + 0.5 * FLOOR) / total,
         (0.1e-11 + 0.3 * FLOOR) / total], rel=1e-6)

    # the floor at 1 MHz, 1e-16 of flicker on 4e-16
    high = noise.largest(spectrum, 1e6)
    assert [name for name, _ in high] == ["xring.xp1", "xring.xn2", "xring.xn1"]
    assert [share for _, share in high] == pytest.approx([0.44, 0.26, 0.22], rel=1e-6)


def flat(order):
    values = {"xring.xn1": 5.0, "xring.xp1": 3.0, "xring.xn3": 2.0, "xtap.xn1": 1.0}
    names = list(values) if order == "falling" else list(reversed(values))
    frequency = np.array([1.0, 100.0])
    return Spectrum(frequency, np.ones(2), np.full(2, 11.0),
                    {name: np.full(2, values[name]) for name in names})


@pytest.mark.parametrize("order", ["falling", "rising"])
def test_largest_picks_three_in_falling_order(order):
    found = noise.largest(flat(order), 10)
    assert found == [("xring.xn1", pytest.approx(5 / 11)), ("xring.xp1", pytest.approx(3 / 11)),
                     ("xring.xn3", pytest.approx(2 / 11))]
    everything = noise.largest(flat(order), 10, count=10)
    assert sum(share for _, share in everything) == pytest.approx(1.0)
    assert sum(share for _, share in found) + 1 / 11 == pytest.approx(1.0)


def test_largest_interpolates_on_the_log_grid():
    # halfway between 1 Hz and 100 Hz on a log scale is 10 Hz
    spectrum = Spectrum(np.array([1.0, 100.0]), np.ones(2), np.full(2, 4.0),
                        {"xring.xn1": np.array([1.0, 3.0]), "xring.xp1": np.array([3.0, 1.0])})
    found = dict(noise.largest(spectrum, 10, count=2))
    assert found["xring.xn1"] == pytest.approx(0.5)
    # a quarter of the way on a linear scale, 0.705 of it on the log grid
    found = dict(noise.largest(spectrum, 25.75, count=2))
    assert found["xring.xn1"] == pytest.approx((1 + 2 * math.log10(25.75) / 2) / 4, rel=1e-9)


def test_largest_refuses_a_frequency_outside_the_spectrum():
    with pytest.raises(NoiseError, match="outside"):
        noise.largest(flat("falling"), 1e3)


# period and its noise

def test_period_sensitivity_rc_node():
    # a node charging toward vdd and discharging toward 0, tau = 10 ns, trip point 0.8 V
    tau, vdd, level = 10e-9, 1.2, 0.8
    rising = (vdd - level) / tau
    falling = -level / tau
    expected = tau * vdd / (level * (vdd - level))
    assert expected == pytest.approx(37.5e-9)
    assert noise.period_sensitivity(rising, falling) == pytest.approx(expected, rel=1e-12)
    assert noise.period_sensitivity(falling, rising) == pytest.approx(expected, rel=1e-12)


def test_period_sensitivity_refuses_a_flat_node():
    with pytest.raises(NoiseError, match="zero"):
        noise.period_sensitivity(0.0, 4e7)
    with pytest.raises(NoiseError, match="zero"):
        noise.period_sensitivity(4e7, 0.0)


UPPER = NoiseFit(floor=4e-16, flicker=1e-10)
LOWER = NoiseFit(floor=1e-16, flicker=3e-10)


def test_fractional_noise_known_answer():
    # T = 20 ns, c = 30 ns/V at the upper trip point and 50 ns/V at the lower
    # h0 = (9e-16 * 4e-16 + 25e-16 * 1e-16) / 4e-16
    # h  = (9e-16 * 1e-10 + 25e-16 * 3e-10) / 4e-16
    h0, h = noise.fractional_noise(20e-9, [(30e-9, UPPER), (50e-9, LOWER)])
    assert h0 == pytest.approx(1.525e-15, rel=1e-9)
    assert h == pytest.approx(2.1e-9, rel=1e-9)

    # each sensitivity belongs to its own trip point
    swapped = noise.fractional_noise(20e-9, [(50e-9, UPPER), (30e-9, LOWER)])
    assert swapped[0] != pytest.approx(h0, rel=0.01, abs=0)
    assert swapped[1] != pytest.approx(h, rel=0.01, abs=0)


def test_fractional_noise_refuses_bad_input():
    with pytest.raises(NoiseError, match="period"):
        noise.fractional_noise(0.0, [(30e-9, UPPER)])
    with pytest.raises(NoiseError, match="trip points"):
        noise.fractional_noise(20e-9, [])


def test_node_variance_known_answer():
    # 50 uA at 1e8 V/s is 0.5 pF
    expected = noise.BOLTZMANN * 300.15 / 0.5e-12
    assert noise.node_variance(50e-6, 1e8, 27) == pytest.approx(expected, rel=1e-12)
    assert noise.node_variance(-50e-6, -1e8, 27) == pytest.approx(expected, rel=1e-12)
    assert noise.node_variance(50e-6, 1e8, -40) == pytest.approx(expected * 233.15 / 300.15)
    with pytest.raises(NoiseError):
        noise.node_variance(0.0, 1e8, 27)


def test_white_jitter_known_answer():
    # f0 = 50 MHz
    # upper: 9e-16 * (4e-16 * 25e6 + 2e-8) = 9e-16 * 3e-8
    # lower: 25e-16 * (1e-16 * 25e6 + 1e-8) = 25e-16 * 1.25e-8
    found = noise.white_jitter(50e6, [(30e-9, UPPER, 2e-8), (50e-9, LOWER, 1e-8)])
    assert found == pytest.approx(math.sqrt(5.825e-23), rel=1e-9)
    assert found == pytest.approx(7.632e-12, rel=1e-3)

    # the node variance goes with its own trip point
    swapped = noise.white_jitter(50e6, [(30e-9, UPPER, 1e-8), (50e-9, LOWER, 2e-8)])
    assert swapped != pytest.approx(found, rel=0.01, abs=0)


def test_white_jitter_refuses_bad_input():
    with pytest.raises(NoiseError, match="frequency"):
        noise.white_jitter(0.0, [(30e-9, UPPER, 2e-8)])
    with pytest.raises(NoiseError, match="negative"):
        noise.white_jitter(50e6, [(30e-9, UPPER, -2e-8)])
    with pytest.raises(NoiseError, match="trip points"):
        noise.white_jitter(50e6, [])
