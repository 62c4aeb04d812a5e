import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def run_deck(tmp_path, deck, standin, edits=()):
    # the deck as the sign-off header would open it, with a stand-in for the cells
    cells = (CASES / standin).read_text()
    for old, new in edits:
        assert old in cells
        cells = cells.replace(old, new)
    (tmp_path / standin).write_text(cells)
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if "$ROOT" not in line)
    text = "\n".join([lines[0], ".param vdd=1.2", f".include {standin}", body]) + "\n"
    path = tmp_path / deck
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path,
                            capture_output=True, text=True, errors="replace", timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def margin(loop, frequency):
    magnitude = np.abs(loop)
    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][0]
    low, high = crossing, crossing + 1
    fraction = np.log(magnitude[low]) / np.log(magnitude[low] / magnitude[high])
    unity = np.exp(np.log(frequency[low]) + fraction * np.log(frequency[high] / frequency[low]))
    return unity, 180 + np.degrees(np.angle(loop_at(loop, frequency, unity)))


def loop_at(loop, frequency, value):
    return np.interp(np.log(value), np.log(frequency), loop.real) + 1j * np.interp(
        np.log(value), np.log(frequency), loop.imag)


def regulator_loop(frequency):
    s = 2j * np.pi * frequency
    output = 1 / (1 / 10e3 + 1 / 290e3)
    first = 1e-3 * 1e6 / (1 + s * 1e6 * 159.155e-12)
    second = 1e-3 * output / (1 + s * output * 3.183e-12)
    return first * second * 21 / 29


def reference_loop(frequency):
    s = 2j * np.pi * frequency
    gate = 1 / (1 / 1e6 + 1 / 10e6 + s * 2e-12)
    return 100e-6 * 10 * gate / (1 + s * 1e3 * 1.989e-12)


def test_regulator_margin_known_answer(tmp_path):
    figures = run_deck(tmp_path, "ldo_loop.sp", "ldo_loop_standin.spice")
    frequency = np.logspace(0, 9, 9001)
    unity, expected = margin(regulator_loop(frequency), frequency)
    assert 40 < expected < 70
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=1)
    assert figures["phase_margin_stopped_deg"] == pytest.approx(expected, abs=1)
    assert figures["phase_margin_running_deg"] == pytest.approx(expected, abs=1)
    assert figures["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.02)


def test_regulator_quiescent_counts_both_supplies(tmp_path):
    figures = run_deck(tmp_path, "ldo_loop.sp", "ldo_loop_standin.spice")
    output = 0.75 * 29 / 21
    expected = 1.0 + 2.0 + output / 10e3 * 1e6 + output / 290e3 * 1e6
    assert figures["quiescent_ua"] == pytest.approx(expected, rel=0.01)


def test_regulator_with_positive_feedback_gets_no_margin(tmp_path):
    figures = run_deck(tmp_path, "ldo_loop.sp", "ldo_loop_standin.spice",
                       [("g1 vss n1 vref fb 1m", "g1 n1 vss vref fb 1m")])
    assert "phase_margin_deg" not in figures
    assert "phase_margin_stopped_deg" not in figures


def test_regulator_without_crossing_gets_no_margin(tmp_path):
    figures = run_deck(tmp_path, "ldo_loop.sp", "ldo_loop_standin.spice",
                       [("g1 vss n1 vref fb 1m", "g1 vss n1 vref fb 1n")])
    assert "phase_margin_deg" not in figures


def test_regulator_off_its_level_gets_no_quiescent(tmp_path):
    figures = run_deck(tmp_path, "ldo_loop.sp", "ldo_loop_standin.spice",
                       [("rtop vdd_ring tap 80k", "rtop vdd_ring tap 100k")])
    assert "quiescent_ua" not in figures
    assert "phase_margin_deg" in figures


def test_reference_margin_known_answer(tmp_path):
    figures = run_deck(tmp_path, "ref_loop.sp", "ref_loop_standin.spice")
    frequency = np.logspace(2, 9, 7001)
    loop = reference_loop(frequency)
    unity, expected = margin(loop, frequency)
    assert 40 < expected < 80
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=1)
    assert figures["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
    assert figures["dc_loop_gain_db"] == pytest.approx(20 * np.log10(abs(loop[0])), abs=0.1)


def test_reference_with_positive_feedback_gets_no_margin(tmp_path):
    figures = run_deck(tmp_path, "ref_loop.sp", "ref_loop_standin.spice",
                       [("g1 vss gate a b 100u", "g1 gate vss a b 100u")])
    assert "phase_margin_deg" not in figures
