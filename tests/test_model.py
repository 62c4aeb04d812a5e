import math

import numpy as np
import pytest

from dhacf import logic, model, trim

# a pair of rings with a known table, 2 fF a code below 64 and 1 fF above
KNOWN = model.Fit(t0_sense=9e-9, k_sense=22e3, t0_ref=8e-9, k_ref=24e3,
                  table=(0.0, 64e-15, 128e-15, 160e-15, 191e-15))


def periods_of(fit):
    periods = {}
    for name, (code_ref, code_sense, electrode) in model.FIT_RUNS.items():
        periods[name] = (fit.period_ref(code_ref), fit.period_sense(electrode, code_sense))
    return periods


def test_fit_known_answer():
    found = model.fit(periods_of(KNOWN))
    assert found.k_sense == pytest.approx(22e3, rel=1e-9)
    assert found.k_ref == pytest.approx(24e3, rel=1e-9)
    assert found.t0_sense == pytest.approx(9e-9, rel=1e-9)
    assert found.t0_ref == pytest.approx(8e-9, rel=1e-9)
    assert found.table == pytest.approx(KNOWN.table, abs=1e-21)


def test_fit_needs_every_run():
    periods = periods_of(KNOWN)
    del periods["code96"]
    with pytest.raises(model.ModelError, match="code96"):
        model.fit(periods)


def test_fit_refuses_a_falling_reference():
    periods = periods_of(KNOWN)
    periods["code32"], periods["code64"] = periods["code64"], periods["code32"]
    with pytest.raises(model.ModelError, match="reference period"):
        model.fit(periods)


def test_fit_refuses_an_electrode_that_speeds_the_ring():
    periods = periods_of(KNOWN)
    ref, sense = periods["code0"]
    periods["code0"] = (ref, sense - 1e-9)
    with pytest.raises(model.ModelError, match="electrode"):
        model.fit(periods)


def test_fit_refuses_a_period_that_is_not_positive():
    periods = periods_of(KNOWN)
    periods["code64"] = (0.0, periods["code64"][1])
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit(periods)


def test_array_interpolates_between_knots():
    assert KNOWN.array(16) == pytest.approx(32e-15)
    assert KNOWN.array(80) == pytest.approx(144e-15)
    assert KNOWN.array(127) == pytest.approx(191e-15)
    with pytest.raises(model.ModelError):
        KNOWN.array(128)


def test_trim_code_is_nearest_the_target():
    code = KNOWN.trim_code()
    ratios = {c: abs(KNOWN.ratio(c) - trim.TARGET) for c in range(trim.CODES)}
    assert ratios[code] == min(ratios.values())
    # a heavier reference node slows the reference ring, so the ratio falls with the code
    assert KNOWN.ratio(code + 1) < KNOWN.ratio(code)


def test_counts_per_farad_known_answer():
    gate_cycles = 50000
    code = 40
    # count = gate_cycles * (1 - T_ref / T_s); step the electrode by 1 aF
    count = lambda fit, e: gate_cycles * (1 - fit.period_ref(code) / fit.period_sense(e))
    numeric = (count(KNOWN, model.ELECTRODE + 1e-18) - count(KNOWN, model.ELECTRODE)) / 1e-18
    assert KNOWN.counts_per_farad(code, gate_cycles) == pytest.approx(numeric, rel=1e-4)


NOISE_LOG = """
trip                =  7.655388e-01
gain                =  -2.732581e+01
load_current = 1.9e-04
onoise_total = 1.6276841477e-03
"""


def test_parse_noise_log():
    point = model.parse_noise_log(NOISE_LOG)
    assert point.level == pytest.approx(0.7655388)
    assert point.gain == pytest.approx(-27.32581)
    assert point.current == pytest.approx(1.9e-4)
    assert point.output_noise == pytest.approx(1.6276841477e-3)


@pytest.mark.parametrize("log", [
    NOISE_LOG.replace("onoise_total", "onoise_spectrum"),
    NOISE_LOG.replace("-2.732581e+01", "nan-ish"),
    NOISE_LOG + "trip = 0.5\n",
    "",
])
def test_parse_noise_log_refuses_missing_or_garbled(log):
    with pytest.raises(model.ModelError):
        model.parse_noise_log(log)


def triangle(rise_slope, fall_slope, low=0.3, high=0.8, periods=6, points=4000):
    # a node that climbs at rise_slope and falls at fall_slope between low and high
    rise = (high - low) / rise_slope
    fall = (high - low) / fall_slope
    time = np.linspace(0, periods * (rise + fall), points * periods)
    phase = np.mod(time, rise + fall)
    value = np.where(phase < rise, low + rise_slope * phase, high - fall_slope * (phase - rise))
    return time, value


def test_trip_slopes_known_answer_and_direction():
    time, node = triangle(rise_slope=2e8, fall_slope=5e8)
    assert model.trip_slopes(time, node, 0.6, "rise", 0) == pytest.approx(2e8, rel=1e-3)
    assert model.trip_slopes(time, node, 0.6, "fall", 0) == pytest.approx(5e8, rel=1e-3)


def test_trip_slopes_needs_crossings():
    time, node = triangle(rise_slope=2e8, fall_slope=5e8)
    with pytest.raises(model.ModelError, match="crosses"):
        model.trip_slopes(time, node, 0.9, "rise", 0)


def test_period_jitter_known_answer():
    upper = model.TripPoint(level=0.8, gain=-20, output_noise=2e-3, current=1e-4)
    lower = model.TripPoint(level=0.3, gain=-50, output_noise=1e-2, current=-1e-4)
    vdd, temp = 1.2, 27
    kt = model.BOLTZMANN * 300.15
    # upper: R = 0.4 / 1e-4 = 4 kohm, C = 0.4 / (4e3 * 2e8) = 0.5 pF
    # lower: R = 0.3 / 1e-4 = 3 kohm, C = 0.3 / (3e3 * 5e8) = 0.2 pF
    expected = math.sqrt((1e-8 + kt / 0.5e-12) / 2e8**2 + (4e-8 + kt / 0.2e-12) / 5e8**2)
    found = model.period_jitter(upper, lower, 2e8, 5e8, vdd, temp)
    assert found == pytest.approx(expected, rel=1e-9, abs=0)
    # the slopes belong to their own trip points
    swapped = model.period_jitter(upper, lower, 5e8, 2e8, vdd, temp)
    assert swapped != pytest.approx(found, rel=1e-2, abs=0)


def test_period_jitter_refuses_a_flat_node():
    point = model.TripPoint(level=0.8, gain=-20, output_noise=2e-3, current=1e-4)
    with pytest.raises(model.ModelError):
        model.period_jitter(point, point, 0.0, 1e8, 1.2, 27)


def test_phase_noise_known_answer():
    # 2 ps at 50 MHz: f^3 sigma^2 / df^2 = 1.25e23 * 4e-24 / 1e12 = 5e-13
    assert model.phase_noise_dbc(2e-12, 50e6) == pytest.approx(10 * math.log10(5e-13))


def test_resolution_known_answer():
    errors = [0.1, -0.4, 0.3, -0.2]
    sigma = np.std(errors, ddof=1)
    # 50 counts a femtofarad
    assert model.resolution_af(errors, 50e15) == pytest.approx(3 * sigma / 50 * 1e3)


@pytest.mark.parametrize("errors, per_farad", [([0.1, -0.1], 50e15), ([0.1, -0.1, 0.2], 0.0)])
def test_resolution_refuses(errors, per_farad):
    with pytest.raises(model.ModelError):
        model.resolution_af(errors, per_farad)


def test_count_errors_sign_and_length():
    assert list(model.count_errors([101, 99], [100.5, 99.5])) == [0.5, -0.5]
    with pytest.raises(model.ModelError):
        model.count_errors([101, 99], [100.5])


def test_count_known_answer():
    code, gate_cycles = 40, 50000
    expected = gate_cycles * (1 - KNOWN.period_ref(code) / KNOWN.period_sense(model.ELECTRODE))
    assert KNOWN.count(code, gate_cycles) == pytest.approx(expected)
    assert KNOWN.count(code, gate_cycles, model.ELECTRODE + 1e-15) > KNOWN.count(code, gate_cycles)


GATES_LOG = "count = 2203\ncount = 2204\ncount = 2203\nbeat_hz = 2.203290000e+06\n"


def test_parse_gates_log():
    counts, beat = model.parse_gates_log(GATES_LOG, 3)
    assert counts == [2203, 2204, 2203]
    assert beat == pytest.approx(2.20329e6)


@pytest.mark.parametrize("log", [
    GATES_LOG.replace("count = 2204\n", ""),
    GATES_LOG.replace("beat_hz = 2.203290000e+06\n", ""),
    GATES_LOG.replace("2.203290000e+06", "x"),
    GATES_LOG.replace("2.203290000e+06", "-1.0"),
])
def test_parse_gates_log_refuses(log):
    with pytest.raises(model.ModelError):
        model.parse_gates_log(log, 3)


def test_gates_need_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(logic.LogicError):
        model.run_gates(tmp_path, KNOWN, 40, 4000, 0.0, 0.0, seed=1, gates=4)


def test_gates_count_the_model_beat(tmp_path):
    code = KNOWN.trim_code()
    gate_cycles = 4000
    counts, beat = model.run_gates(tmp_path, KNOWN, code, gate_cycles, 0.0, 0.0, seed=1, gates=4)
    expected = 1 / KNOWN.period_ref(code) - 1 / KNOWN.period_sense(model.ELECTRODE)
    assert beat == pytest.approx(expected, rel=2e-3)
    assert all(abs(count - KNOWN.count(code, gate_cycles)) <= 1 for count in counts)


def test_gates_follow_the_electrode_step(tmp_path):
    # ten counts a gate more, from the second gate on
    code = KNOWN.trim_code()
    gate_cycles = 4000
    step = 10 / KNOWN.counts_per_farad(code, gate_cycles)
    counts, _ = model.run_gates(tmp_path, KNOWN, code, gate_cycles, 0.0, 0.0, seed=1, gates=4,
                                electrode_step=step)
    for gate, count in enumerate(counts):
        assert abs(count - KNOWN.count(code, gate_cycles, model.ELECTRODE + gate * step)) <= 1
    assert counts[3] - counts[0] == pytest.approx(30, abs=2)
