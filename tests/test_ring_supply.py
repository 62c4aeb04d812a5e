import numpy as np
import pytest

from dhacf import bench, measure
from dhacf.measure import MeasurementError

from test_start import VDD, ramp_then_square


def test_start_time_against_a_supply_waveform():
    # a tap that swings 0 to 1.0 V on a 1.0 V ring supply starts, and against a
    # fixed 1.2 V it never reaches 90%
    time = np.arange(0, 200e-9, 10e-12)
    wave = ramp_then_square(time, 40e-9, 20e-9) * (1.0 / VDD)
    rail = np.full_like(time, 1.0)
    assert measure.start_time(time, wave, rail) == pytest.approx(90.09e-9, abs=2e-12)
    assert measure.start_time(time, wave, VDD) is None


def test_level_crossings_of_a_rising_level():
    # a flat signal at 0.5 is crossed once, from above, by a level rising 0 to 1
    time = np.linspace(0, 1, 101)
    falls = measure.level_crossings(time, np.full_like(time, 0.5), time, "fall")
    assert falls == pytest.approx([0.5])
    with pytest.raises(MeasurementError):
        measure.level_crossings(time, time, time[:-1], "rise")


def settling(time, start, tau, final=1.03, ripple=5e-3, period=25e-9):
    # exponential approach from zero with a ripple of one averaging window's period
    wave = final * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    return wave + ripple * np.sin(2 * np.pi * time / period)


def test_settle_time_known_answer():
    # within 1% of final at start + tau ln(100), the 25 ns average lagging by about half
    # the window; 2% comes tau ln(2) earlier
    time = np.arange(0, 2.4e-6, 0.1e-9)
    wave = settling(time, 0.8e-6, 100e-9)
    settle, final = measure.settle_time(time, wave, 25e-9, 0.01, 200e-9)
    assert final == pytest.approx(1.03, rel=1e-4)
    assert settle == pytest.approx(0.8e-6 + 100e-9 * np.log(100) + 12.5e-9, abs=3e-9)
    looser, _ = measure.settle_time(time, wave, 25e-9, 0.02, 200e-9)
    assert settle - looser == pytest.approx(100e-9 * np.log(2), abs=3e-9)


def test_settle_time_from_above_and_below():
    time = np.arange(0, 2.4e-6, 0.1e-9)
    low = settling(time, 0.8e-6, 100e-9)
    high = 2 * 1.03 - low
    first, _ = measure.settle_time(time, low, 25e-9, 0.01, 200e-9)
    second, final = measure.settle_time(time, high, 25e-9, 0.01, 200e-9)
    assert final == pytest.approx(1.03, rel=1e-4)
    assert first == pytest.approx(second, abs=1e-9)


def test_settle_time_refuses_bad_input():
    time = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, np.ones_like(time), 200e-9, 0.01)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, np.zeros_like(time), 10e-9, 0.01)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, np.ones_like(time), 10e-9, 1.5)


def test_rail_figures_mean_and_ripple_about_the_trend():
    # a 4 mV peak-to-peak ripple on a rail drifting 10 mV is 4 mV, not 14
    time = np.arange(0, 200e-9, 0.05e-9)
    wave = 1.03 + 10e-3 * time / 200e-9 + 2e-3 * np.sin(2 * np.pi * time / 18e-9)
    mean, ripple = measure.rail_figures(time, wave, 20e-9)
    assert mean == pytest.approx(1.03 + 10e-3 * 110e-9 / 200e-9, abs=2e-5)
    assert ripple == pytest.approx(4e-3, rel=0.1)
    with pytest.raises(MeasurementError):
        measure.rail_figures(time, wave, 300e-9)
    with pytest.raises(MeasurementError):
        measure.rail_figures(time, np.where(time > 50e-9, np.nan, wave), 0)


def write_ring_supply(path, time, sense, ref, rail, reference, current=None):
    current = np.full_like(time, -80e-6) if current is None else current
    lines = [" time v(xpair.tap_s) v(xpair.tap_r) v(vdd_ring) v(vref) vsupply#branch"]
    lines += [f" {t:.6e} {s:.6e} {r:.6e} {v:.6e} {q:.6e} {i:.6e}"
              for t, s, r, v, q, i in zip(time, sense, ref, rail, reference, current)]
    path.write_text("\n".join(lines) + "\n")


def test_ring_supply_figures_later_ring_and_later_supply_in_both_orders(tmp_path):
    time = np.arange(0, 2.4e-6, 0.1e-9)
    rail = settling(time, 0.8e-6, 100e-9)
    reference = settling(time, 0.6e-6, 50e-9, final=0.75, ripple=0)
    early = ramp_then_square(time, 1.0e-6, 20e-9, high=1.03)
    late = ramp_then_square(time, 1.2e-6, 20e-9, high=1.03)
    for sense, ref in ((early, late), (late, early)):
        write_ring_supply(tmp_path / "ring_supply.dat", time, sense, ref, rail, reference)
        figures = bench.ring_supply_figures(tmp_path)
        assert figures["started"] == pytest.approx(1.25009e-6, abs=5e-12)
        assert figures["vdd_ring"][0] == pytest.approx(0.8e-6 + 100e-9 * np.log(100) + 12.5e-9,
                                                       abs=3e-9)
        assert figures["vref"][0] == pytest.approx(0.6e-6 + 50e-9 * np.log(100) + 12.5e-9,
                                                   abs=3e-9)
        assert figures["vref"][1] == pytest.approx(0.75, rel=1e-4)
        assert figures["level"] == pytest.approx(1.03, abs=1e-3)
        assert figures["ripple"] == pytest.approx(10e-3, rel=0.1)
        assert figures["current"] == pytest.approx(80e-6, rel=1e-6)


def test_ring_supply_figures_ring_that_never_starts(tmp_path, capsys):
    time = np.arange(0, 2.4e-6, 0.1e-9)
    rail = settling(time, 0.8e-6, 100e-9)
    write_ring_supply(tmp_path / "ring_supply.dat", time,
                      ramp_then_square(time, 1.0e-6, 20e-9, high=1.03), np.full_like(time, 1.03),
                      rail, np.full_like(time, 0.75))
    assert bench.ring_supply_figures(tmp_path)["started"] == pytest.approx(time[-1])
    assert "v(xpair.tap_r) did not swing" in capsys.readouterr().err


def test_ring_supply_still_settling_is_reported_at_the_run_length(tmp_path):
    time = np.arange(0, 2.4e-6, 0.1e-9)
    rail = 0.87 + 0.066e6 * time
    taps = ramp_then_square(time, 0.5e-6, 20e-9, high=0.8)
    write_ring_supply(tmp_path / "ring_supply.dat", time, taps, taps, rail,
                      np.full_like(time, 0.75))
    settle, final = bench.ring_supply_figures(tmp_path)["vdd_ring"]
    assert settle == pytest.approx(time[-1])
    assert final == pytest.approx(0.87 + 0.066e6 * (2.4e-6 - 100e-9), abs=1e-3)


def test_ring_supply_figures_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        bench.ring_supply_figures(tmp_path)
    (tmp_path / "ring_supply.dat").write_text(
        " time a b c d e\n 0 0.1 nan? 0 0 0\n 1e-9 1.2 0 0 0 0\n")
    with pytest.raises(MeasurementError):
        bench.ring_supply_figures(tmp_path)
    time = np.arange(0, 10e-9, 1e-9)
    (tmp_path / "ring_supply.dat").write_text(
        " time a b\n" + "".join(f" {t:.3e} 0.5 0.5\n" for t in time))
    with pytest.raises(bench.BenchError):
        bench.ring_supply_figures(tmp_path)


def test_ring_level_is_the_mean_of_the_last_microsecond(tmp_path):
    time = np.arange(0, 25e-6, 2e-9)
    rail = np.where(time < 24e-6, 0.9, 1.031)
    lines = [" time v(vdd_ring) v(vref)"] + [f" {t:.6e} {v:.6e} 0.75" for t, v in zip(time, rail)]
    (tmp_path / "ring_supply_line.dat").write_text("\n".join(lines) + "\n")
    assert bench.ring_level(tmp_path) == pytest.approx(1.031, abs=1e-3)
    (tmp_path / "ring_supply_line.dat").write_text(" time v(vdd_ring)\n 0 1\n 1e-9 1\n")
    with pytest.raises(bench.BenchError):
        bench.ring_level(tmp_path)


def test_start_time_ignores_edges_while_the_supply_is_low():
    # taps and supply near zero with a little noise do not count as swings
    time = np.arange(0, 400e-9, 10e-12)
    rail = np.where(time < 200e-9, 0.0, 1.0) + 2e-3 * np.sin(2 * np.pi * time / 7e-9)
    wave = 1e-3 * np.sin(2 * np.pi * time / 5e-9) + ramp_then_square(time, 250e-9, 20e-9,
                                                                     high=1.0)
    assert measure.start_time(time, wave, rail) == pytest.approx(300.09e-9, abs=5e-12)


def test_ring_supply_held_off_its_level_is_reported_at_the_run_length(tmp_path):
    # a rail flat at 0.87 V is settled by its own end, but not against its 1.03 V level
    time = np.arange(0, 2.4e-6, 0.1e-9)
    rail = settling(time, 0.8e-6, 100e-9, final=0.87)
    taps = ramp_then_square(time, 1.0e-6, 20e-9, high=0.87)
    write_ring_supply(tmp_path / "ring_supply.dat", time, taps, taps, rail,
                      np.full_like(time, 0.75))
    assert bench.ring_supply_figures(tmp_path)["vdd_ring"][0] < 1.5e-6
    settle, final = bench.ring_supply_figures(tmp_path, 1.03)["vdd_ring"]
    assert settle == pytest.approx(time[-1])
    assert final == 1.03


def test_settle_time_against_a_given_final():
    time = np.arange(0, 2.4e-6, 0.1e-9)
    wave = settling(time, 0.8e-6, 100e-9)
    settle, final = measure.settle_time(time, wave, 25e-9, 0.01, 200e-9, final=1.03 * 1.005)
    assert final == pytest.approx(1.03 * 1.005)
    assert settle == pytest.approx(0.8e-6 + 100e-9 * np.log(1 / (1 - 1.005 * 0.99)) + 12.5e-9,
                                   abs=3e-9)
