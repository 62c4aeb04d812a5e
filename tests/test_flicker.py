import math

import numpy as np
import pytest

from dhacf import flicker, model

H = 1e-9
TAU = 1e-3
WINDOWS = 200


def flicker_allan(h):
    return 2 * math.log(2) * h


# sections

def test_sections_known_answer():
    corners, variance = flicker.sections(H)
    assert corners == pytest.approx(10.0 ** np.arange(0, 4.5, 0.5), rel=1e-12)
    assert variance == pytest.approx(H * math.log(10) / 2, rel=1e-12)


def test_sections_follow_one_over_f_inside_the_band():
    # The sum falls short near the outer corners, by 3 % a decade inside them and by a
    # third at 1 Hz and 10 kHz, because the sections beyond the band are missing.
    spectrum = flicker.sections_spectrum(H)
    frequency = np.geomspace(10, 1e3, 201)
    assert spectrum(frequency) * frequency / H == pytest.approx(0.98, abs=0.015)
    assert spectrum(1.0) * 1.0 / H == pytest.approx(0.68, abs=0.01)
    # first order outside the band, flat below and falling 1/f^2 above
    assert spectrum(1e-3) == pytest.approx(spectrum(1e-2), rel=1e-3)
    assert spectrum(1e6) / spectrum(1e7) == pytest.approx(100, rel=1e-2)


def test_sections_refuse_a_negative_level():
    with pytest.raises(flicker.FlickerError):
        flicker.sections(-H)


# variances from spectra

def test_allan_variance_of_the_sections():
    found = flicker.allan_variance(flicker.sections_spectrum(H), TAU)
    assert found == pytest.approx(flicker_allan(H), rel=0.05)


@pytest.mark.parametrize("tau", [1e-3, 1e-2])
def test_allan_variance_of_white(tau):
    assert flicker.allan_variance(flicker.white_spectrum(2e-12), tau) == pytest.approx(
        2e-12 / (2 * tau), rel=0.01)


def test_sample_variance_of_flicker():
    # Barnes' bias for flicker fm, N ln N / (2 (N - 1) ln 2) of the Allan variance
    count = 20
    found = flicker.sample_variance(lambda frequency: H / frequency, TAU, count)
    assert found == pytest.approx(count * math.log(count) / (count - 1) * H, rel=0.02)
    assert math.sqrt(found / flicker_allan(H)) == pytest.approx(1.5, abs=0.02)


def test_sample_variance_of_two_is_the_allan_variance():
    spectrum = flicker.sections_spectrum(H)
    assert flicker.sample_variance(spectrum, TAU, 2) == pytest.approx(
        flicker.allan_variance(spectrum, TAU), rel=1e-3)


def test_sample_variance_of_white():
    assert flicker.sample_variance(flicker.white_spectrum(2e-12), TAU, 20) == pytest.approx(
        2e-12 / (2 * TAU), rel=0.01)


@pytest.mark.parametrize("count", [1, 2.5])
def test_sample_variance_refuses_a_count(count):
    with pytest.raises(flicker.FlickerError):
        flicker.sample_variance(flicker.white_spectrum(2e-12), TAU, count)


# window means

def test_allan_deviation_known_answer():
    # differences 2 and -1
    assert flicker.allan_deviation([1.0, 3.0, 2.0]) == pytest.approx(math.sqrt(1.25))


@pytest.mark.parametrize("means", [[1e-5], [], [1e-5, math.nan], [1e-5, math.inf, 2e-5]])
def test_allan_deviation_refuses(means):
    with pytest.raises(flicker.FlickerError):
        flicker.allan_deviation(means)


def test_matches_flicker_edges():
    expected = math.sqrt(flicker_allan(H))
    assert flicker.matches_flicker(1.19 * expected, H)
    assert flicker.matches_flicker(0.81 * expected, H)
    assert not flicker.matches_flicker(1.21 * expected, H)
    assert not flicker.matches_flicker(0.79 * expected, H)
    with pytest.raises(flicker.FlickerError):
        flicker.matches_flicker(expected, 0.0)


# icarus run

@pytest.fixture(scope="module")
def record(tmp_path_factory):
    return flicker.run_flicker(tmp_path_factory.mktemp("flicker"), H, WINDOWS, seed=1)


def test_flicker_record_has_the_flicker_level(record):
    assert len(record) == WINDOWS
    deviation = flicker.allan_deviation(record)
    assert flicker.matches_flicker(deviation, H)
    assert not flicker.matches_flicker(deviation, 4 * H)
    assert not flicker.matches_flicker(deviation, H / 4)


def test_white_record_is_not_flicker():
    # white samples with the sections' summed variance at every update, averaged alike
    corners, variance = flicker.sections(H)
    samples = round(flicker.GATE_S / flicker.UPDATE_S)
    spread = math.sqrt(len(corners) * variance)
    means = np.random.default_rng(1).normal(0, spread, (WINDOWS, samples)).mean(axis=1)
    deviation = flicker.allan_deviation(means)
    assert deviation == pytest.approx(spread / math.sqrt(samples), rel=0.15)
    assert not flicker.matches_flicker(deviation, H)


def test_quiet_record_is_zero(tmp_path):
    assert flicker.run_flicker(tmp_path, 0.0, 3) == [0.0, 0.0, 0.0]


FLICKER_LOG = ("mean = 1.250000000e-05\nmean = -3.500000000e-06\nwindows = 2\n"
               "model/dhacf_flicker_tb.sv:44: $finish called at 2000500000000 (1fs)\n")


def test_parse_flicker_log():
    assert flicker.parse_flicker_log(FLICKER_LOG, 2) == [1.25e-5, -3.5e-6]


@pytest.mark.parametrize("log", [
    FLICKER_LOG.replace("mean = -3.500000000e-06\n", ""),
    FLICKER_LOG.replace("windows = 2\n", ""),
    FLICKER_LOG.replace("windows = 2", "windows = 3"),
    FLICKER_LOG.replace("windows = 2", "windows = two"),
    FLICKER_LOG + "windows = 2\n",
    FLICKER_LOG.replace("-3.500000000e-06", "-3.5e-06x"),
    FLICKER_LOG.replace("-3.500000000e-06", "nan"),
    FLICKER_LOG.replace("mean = 1.250000000e-05", "mean: 1.25e-05"),
    "",
])
def test_parse_flicker_log_refuses(log):
    with pytest.raises(flicker.FlickerError):
        flicker.parse_flicker_log(log, 2)


def test_flicker_run_needs_iverilog(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(flicker.FlickerError, match="iverilog"):
        flicker.run_flicker(tmp_path, H, 2)


def test_flicker_run_refuses_a_gate_between_updates(tmp_path):
    with pytest.raises(flicker.FlickerError, match="vvp"):
        flicker.run_flicker(tmp_path, H, 2, gate_s=1.5e-6)


# model without flicker

# the pair of the counts below, whose sensing ring carried 128 fF of array at
# mid-code, here 16 codes of 8 fF
BEFORE = model.Fit(t0_sense=9e-9, k_sense=22e3, sense_step=8e-15, t0_ref=8e-9, k_ref=24e3,
                   table=(0.0, 64e-15, 128e-15, 160e-15, 191e-15))


@pytest.mark.parametrize("jitter_ref, jitter_sense, seed, counts, beat", [
    (0.0, 0.0, 1, [158, 159, 159, 158, 159, 158], 2163686.44),
    (300e-12, 200e-12, 1, [157, 159, 159, 161, 158, 160], 2136596.709),
    (300e-12, 200e-12, 2, [159, 158, 161, 159, 159, 158], 2174515.983),
])
def test_model_without_flicker_keeps_its_counts(tmp_path, jitter_ref, jitter_sense, seed,
                                                counts, beat):
    # counts of the model before the flicker was added
    found = model.run_gates(tmp_path, BEFORE, BEFORE.trim_code(), 4000, jitter_ref, jitter_sense,
                            seed=seed, gates=6)
    assert found == (counts, beat)
