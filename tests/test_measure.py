from pathlib import Path

import numpy as np
import pytest

from dhacf import measure
from dhacf.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def square(time, freq, edge=50e-12, delay=0.0, vdd=VDD):
    period = 1 / freq
    phase = np.mod(time - delay, period)
    value = np.where(phase < period / 2, vdd, 0.0)
    value = np.where(phase < edge, vdd * phase / edge, value)
    falling = (phase >= period / 2) & (phase < period / 2 + edge)
    value = np.where(falling, vdd * (1 - (phase - period / 2) / edge), value)
    return value


def sampled(stop=300e-9, step=10e-12):
    return np.arange(0, stop + step / 2, step)


# waveform files

def test_header_form():
    time, vectors = measure.read_wrdata(CASES / "wrdata_header.dat", names=["v(ref)", "v(sense)"])
    assert list(vectors) == ["v(ref)", "v(sense)"]
    assert time == pytest.approx([0, 1e-11, 2e-11])
    assert vectors["v(ref)"] == pytest.approx([0, 0.6, 1.2])
    assert vectors["v(sense)"] == pytest.approx([1.2, 1.1, 1.0])


def test_pair_forms_agree_with_header_form():
    _, single = measure.read_wrdata(CASES / "wrdata_header.dat")
    _, named = measure.read_wrdata(CASES / "wrdata_pairs_header.dat")
    time, plain = measure.read_wrdata(CASES / "wrdata_pairs.dat", names=["v(ref)", "v(sense)"])
    assert time == pytest.approx([0, 1e-11, 2e-11])
    for vector in ("v(ref)", "v(sense)"):
        assert named[vector] == pytest.approx(single[vector])
        assert plain[vector] == pytest.approx(single[vector])


@pytest.mark.parametrize("case, message", [
    ("wrdata_missing.dat", "no such waveform file"),
    ("wrdata_empty.dat", "empty"),
    ("wrdata_header_only.dat", "no data"),
    ("wrdata_garbled.dat", "non-numeric"),
    ("wrdata_ragged.dat", "columns"),
    ("wrdata_short_header.dat", "header names 2 columns"),
    ("wrdata_backwards.dat", "time does not increase"),
])
def test_bad_files_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(CASES / case)


def test_unexpected_vectors_fail():
    with pytest.raises(MeasurementError, match="expected"):
        measure.read_wrdata(CASES / "wrdata_header.dat", names=["v(ref)", "v(beat)"])
    with pytest.raises(MeasurementError, match="expected"):
        measure.read_wrdata(CASES / "wrdata_pairs.dat", names=["v(ref)"])


# crossings and frequency

@pytest.mark.parametrize("freq", [55e6, 52.8e6])
def test_square_frequency(freq):
    time = sampled()
    value = square(time, freq, delay=3.3e-9)
    rises = measure.crossings(time, value, VDD / 2, "rise")
    assert measure.frequency(rises, skip=100e-9) == pytest.approx(freq, rel=1e-4)


def test_rise_and_fall_half_period_apart():
    freq = 55e6
    time = sampled()
    value = square(time, freq, edge=200e-12, delay=2e-9)
    rises = measure.crossings(time, value, VDD / 2, "rise")
    falls = measure.crossings(time, value, VDD / 2, "fall")
    assert rises[0] == pytest.approx(2e-9 + 100e-12, abs=1e-12)
    assert falls[0] == pytest.approx(2e-9 + 0.5 / freq + 100e-12, abs=1e-12)
    count = min(len(rises), len(falls))
    assert falls[:count] - rises[:count] == pytest.approx(np.full(count, 0.5 / freq), abs=1e-12)


def test_noise_near_level_counts_once():
    freq = 55e6
    time = sampled(step=5e-12)
    value = square(time, freq, edge=2e-9) + 0.04 * np.sin(2 * np.pi * 3e9 * time)
    naive = np.count_nonzero((value[:-1] < VDD / 2) & (value[1:] >= VDD / 2))
    rises = measure.crossings(time, value, VDD / 2, "rise")
    periods = int(300e-9 * freq)
    assert naive > len(rises)
    assert len(rises) in (periods, periods + 1)
    assert measure.frequency(rises, skip=100e-9) == pytest.approx(freq, rel=2e-3)


def test_runt_pulse_is_not_an_edge():
    time = np.linspace(0, 10e-9, 1001)
    value = np.zeros_like(time)
    value[(time > 2e-9) & (time < 3e-9)] = 0.65
    value[time > 6e-9] = VDD
    times, directions = measure.edges(time, value, VDD / 2, 0.12)
    assert list(directions) == [1]
    assert times[0] == pytest.approx(6e-9, abs=2e-11)


def test_crossings_bad_direction():
    with pytest.raises(MeasurementError, match="direction"):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_needs_three_edges():
    assert measure.frequency([0, 1e-8, 2e-8]) == pytest.approx(1e8)
    with pytest.raises(MeasurementError, match="at least 3"):
        measure.frequency([0, 1e-8, 2e-8], skip=0.5e-8)
    with pytest.raises(MeasurementError, match="at least 3"):
        measure.frequency([])


def test_flat_signal_has_no_frequency():
    time = sampled()
    rises = measure.crossings(time, np.full_like(time, VDD / 2), VDD / 2, "rise")
    with pytest.raises(MeasurementError):
        measure.frequency(rises)


# beat error

def test_beat_error_known_values():
    assert measure.beat_error_pct(2.2e6, 55e6, 52.8e6) == pytest.approx(0)
    assert measure.beat_error_pct(2.222e6, 55e6, 52.8e6) == pytest.approx(1.0)
    assert measure.beat_error_pct(2.178e6, 55e6, 52.8e6) == pytest.approx(1.0)
    assert measure.beat_error_pct(1.1e6, 55e6, 52.8e6) == pytest.approx(50)
    assert measure.beat_error_pct(-2.2e6, 55e6, 52.8e6) == pytest.approx(200)


def test_beat_error_refuses_swapped_rings():
    with pytest.raises(MeasurementError, match="not above"):
        measure.beat_error_pct(2.2e6, 52.8e6, 55e6)
    with pytest.raises(MeasurementError, match="not above"):
        measure.beat_error_pct(0, 55e6, 55e6)


# edges per beat

def beat_edges(beat_period, periods, extra=(), missing=()):
    times = []
    for k in range(periods):
        times += [k * beat_period + 0.2 * beat_period, k * beat_period + 0.7 * beat_period]
    times = [t for t in times if not any(abs(t - m) < 1e-12 for m in missing)]
    times = sorted(times + list(extra))
    directions = [1 if i % 2 == 0 else -1 for i in range(len(times))]
    return np.array(times), np.array(directions)


def test_clean_beat_has_two_edges_per_period():
    period = 1 / 2.2e6
    assert measure.edges_per_beat(beat_edges(period, 8), period, 0, 8 * period) == 2


def test_chatter_and_missing_edges_are_found():
    period = 1 / 2.2e6
    chatter = beat_edges(period, 8, extra=[3.3 * period, 3.35 * period])
    assert measure.edges_per_beat(chatter, period, 0, 8 * period) == 4
    lost = beat_edges(period, 8, missing=[5.2 * period, 5.7 * period])
    assert measure.edges_per_beat(lost, period, 0, 8 * period) == 0


@pytest.mark.parametrize("first, second, expected", [(1, 3, 3), (3, 1, 3), (0, 2, 0), (2, 0, 0)])
def test_edges_per_beat_worst_in_both_orders(first, second, expected):
    period = 1.0
    times = [0.1 + 0.8 * i / first for i in range(first)]
    times += [1.1 + 0.8 * i / second for i in range(second)]
    directions = [1 if i % 2 == 0 else -1 for i in range(len(times))]
    edges = (np.array(times), np.array(directions))
    assert measure.edges_per_beat(edges, period, 0, 2) == expected


def test_edges_per_beat_refuses_same_direction_twice():
    edges = (np.array([0.1, 0.6, 1.1, 1.6]), np.array([1, 1, -1, 1]))
    with pytest.raises(MeasurementError, match="alternate"):
        measure.edges_per_beat(edges, 1.0, 0, 2)


def test_edges_per_beat_needs_a_whole_period():
    edges = beat_edges(1.0, 1)
    with pytest.raises(MeasurementError, match="whole beat period"):
        measure.edges_per_beat(edges, 1.0, 0, 0.5)


def test_schmitt_like_output_end_to_end():
    beat = 2.2e6
    time = np.arange(0, 8 / beat, 100e-12)
    value = square(time, beat, edge=1e-9, delay=0.1 / beat)
    edges = measure.edges(time, value, VDD / 2, 0.12)
    assert measure.edges_per_beat(edges, 1 / beat, 0, 8 / beat) == 2
    rises = edges[0][edges[1] == 1]
    assert measure.frequency(rises) == pytest.approx(beat, rel=1e-4)


# worst of a set

def test_worst_in_both_orders():
    assert measure.worst([0.4, 0.9, 0.7], larger_is_worse=True) == 0.9
    assert measure.worst([0.9, 0.4, 0.7], larger_is_worse=True) == 0.9
    assert measure.worst([41.0, 38.5], larger_is_worse=False) == 38.5
    assert measure.worst([38.5, 41.0], larger_is_worse=False) == 38.5


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasurementError):
        measure.worst([], larger_is_worse=True)
    with pytest.raises(MeasurementError):
        measure.worst([1.0, float("nan")], larger_is_worse=False)


# period against load

def test_period_slope_known_answer():
    # 50 MHz to 49.5 MHz over 4 fF: 20 ns to 20.202 ns, 50.5 ps per fF
    assert measure.period_slope(50e6, 49.5e6, 4.0) == pytest.approx(5.0505e-11, rel=1e-4)


def test_period_slope_sign_follows_the_order():
    assert measure.period_slope(49.5e6, 50e6, 4.0) == pytest.approx(-5.0505e-11, rel=1e-4)
    assert measure.period_slope(50e6, 49.5e6, -4.0) == pytest.approx(-5.0505e-11, rel=1e-4)


def test_period_slope_bad_input():
    with pytest.raises(MeasurementError):
        measure.period_slope(0, 49.5e6, 4.0)
    with pytest.raises(MeasurementError):
        measure.period_slope(50e6, 49.5e6, 0)
