from pathlib import Path

import numpy as np
import pytest

from dhacf import bench, measure
from dhacf.measure import MeasurementError

VDD = 1.2


def ramp_then_square(time, start, period, duty=0.5, edge=100e-12, high=VDD):
    # held low until start, then a square wave with finite edges
    phase = np.mod(time - start, period)
    value = np.where(phase < duty * period, high, 0.0)
    rising = phase < edge
    value = np.where(rising, high * phase / edge, value)
    falling = (phase >= duty * period) & (phase < duty * period + edge)
    value = np.where(falling, high * (1 - (phase - duty * period) / edge), value)
    return np.where(time < start, 0.0, value)


def test_level_crossings_known_times():
    time = np.arange(0, 100e-9, 10e-12)
    wave = ramp_then_square(time, 10e-9, 20e-9)
    rises = measure.level_crossings(time, wave, 0.9 * VDD, "rise")
    falls = measure.level_crossings(time, wave, 0.1 * VDD, "fall")
    assert rises[:3] == pytest.approx([10.09e-9, 30.09e-9, 50.09e-9], abs=2e-12)
    assert falls[:3] == pytest.approx([20.09e-9, 40.09e-9, 60.09e-9], abs=2e-12)


def test_start_time_third_swing():
    time = np.arange(0, 200e-9, 10e-12)
    wave = ramp_then_square(time, 40e-9, 20e-9)
    # third fall past 10% ends the third swing: 40 + 2*20 + 10 ns
    assert measure.start_time(time, wave, VDD) == pytest.approx(90.09e-9, abs=2e-12)


def test_start_time_takes_the_later_edge_in_both_orders():
    time = np.arange(0, 200e-9, 10e-12)
    short_high = ramp_then_square(time, 40e-9, 20e-9, duty=0.2)
    short_low = ramp_then_square(time, 40e-9, 20e-9, duty=0.8)
    # falls come 4 ns after the rises in one and 16 ns after in the other
    assert measure.start_time(time, short_high, VDD) == pytest.approx(84.09e-9, abs=2e-12)
    assert measure.start_time(time, short_low, VDD) == pytest.approx(96.09e-9, abs=2e-12)


def test_start_time_needs_full_swing():
    time = np.arange(0, 200e-9, 10e-12)
    wave = 0.5 * ramp_then_square(time, 40e-9, 20e-9) + 0.3
    assert measure.start_time(time, wave, VDD) is None


def test_start_time_rejects_bad_input():
    with pytest.raises(MeasurementError):
        measure.start_time(np.arange(3), np.arange(4), VDD)
    with pytest.raises(MeasurementError):
        measure.start_time(np.arange(3), np.arange(3), 0)


def write_taps(path, time, sense, ref):
    lines = [" time v(tap_s) v(tap_r)"]
    lines += [f" {t:.6e} {s:.6e} {r:.6e}" for t, s, r in zip(time, sense, ref)]
    path.write_text("\n".join(lines) + "\n")


def test_start_figures_slower_ring_in_both_orders(tmp_path):
    time = np.arange(0, 400e-9, 20e-12)
    early = ramp_then_square(time, 40e-9, 20e-9)
    late = ramp_then_square(time, 140e-9, 20e-9)
    write_taps(tmp_path / "start.dat", time, early, late)
    assert bench.start_figures(tmp_path, VDD) == pytest.approx(190.09e-9, abs=5e-12)
    write_taps(tmp_path / "start.dat", time, late, early)
    assert bench.start_figures(tmp_path, VDD) == pytest.approx(190.09e-9, abs=5e-12)


def test_start_figures_ring_that_never_starts(tmp_path, capsys):
    time = np.arange(0, 400e-9, 20e-12)
    write_taps(tmp_path / "start.dat", time, ramp_then_square(time, 40e-9, 20e-9),
               np.full_like(time, VDD))
    assert bench.start_figures(tmp_path, VDD) == pytest.approx(time[-1])
    assert "v(tap_r) did not swing" in capsys.readouterr().err


def test_start_figures_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        bench.start_figures(tmp_path, VDD)
    (tmp_path / "start.dat").write_text(" time v(tap_s) v(tap_r)\n 0 0.1 nan?\n 1e-9 1.2 0\n")
    with pytest.raises(MeasurementError):
        bench.start_figures(tmp_path, VDD)
    time = np.arange(0, 10e-9, 1e-9)
    (tmp_path / "start.dat").write_text(
        " time v(tap_s)\n" + "".join(f" {t:.3e} 0.5\n" for t in time))
    with pytest.raises(bench.BenchError):
        bench.start_figures(tmp_path, VDD)


def start_stand_in(monkeypatch, starts):
    # each run writes taps that start at the given time, or never for None
    runs = []

    def run_bench(template, folder, parameters, includes, outputs=()):
        stop = float(parameters["stop"])
        runs.append(stop)
        time = np.arange(0, stop, 100e-12)
        start = starts[len(runs) - 1]
        wave = np.zeros_like(time) if start is None else ramp_then_square(time, start, 20e-9)
        folder.mkdir(parents=True, exist_ok=True)
        write_taps(folder / "start.dat", time, wave, wave)
        return ""
    monkeypatch.setattr(bench.spice, "run_bench", run_bench)
    return runs


@pytest.fixture
def condition(tmp_path, monkeypatch):
    cases = Path(__file__).parent / "cases"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "header_typical.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "dhacf_standin.spice"))
    return bench.Condition()


def test_start_found_in_the_first_run(condition, monkeypatch, capsys):
    runs = start_stand_in(monkeypatch, [0.9e-6])
    assert bench.bench_start(condition) == 0
    assert runs == pytest.approx([1.3e-6])
    assert "ring_start_us = 0.95" in capsys.readouterr().out


def test_late_start_is_measured_in_the_second_run(condition, monkeypatch, capsys):
    runs = start_stand_in(monkeypatch, [None, 1.6e-6])
    assert bench.bench_start(condition) == 0
    assert runs == pytest.approx([1.3e-6, 2.05e-6])
    assert "ring_start_us = 1.65" in capsys.readouterr().out


def test_ring_that_never_starts_is_reported_past_the_limit(condition, monkeypatch, capsys):
    runs = start_stand_in(monkeypatch, [None, None])
    assert bench.bench_start(condition) == 0
    assert len(runs) == 2
    reported = float(capsys.readouterr().out.split("ring_start_us = ")[1].split()[0])
    assert reported > 2.0
