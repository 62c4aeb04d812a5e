import math

import numpy as np
import pytest

from dhacf import logic, model, trim

# a pair of rings with known arrays: the reference 2 fF a code below 64 and 1 fF
# above, the sensing array 1.4 fF a code
KNOWN = model.Fit(t0_sense=9e-9, k_sense=22e3, sense_step=1.4e-15, t0_ref=6.7e-9, k_ref=22e3,
                  table=(0.0, 64e-15, 128e-15, 160e-15, 191e-15))


def periods_of(fit):
    periods = {}
    for name, (code_ref, code_sense, electrode) in model.FIT_RUNS.items():
        periods[name] = (fit.period_ref(code_ref), fit.period_sense(electrode, code_sense))
    return periods


def test_fit_runs_keep_the_rings_apart():
    # with both arrays at mid-code the reference runs from 0.1% to 7% faster over
    # the corners, and no run may bring the rings within 2.5% of each other
    step = 1.3e-15
    for mid_ratio, per_code in ((0.001, -1.9e-3), (0.04, -1.6e-3), (0.07, -1.4e-3)):
        for code_ref, code_sense, electrode in model.FIT_RUNS.values():
            ratio = (mid_ratio + per_code * (code_ref - trim.MID_CODE)
                     + 1.7e-3 * ((code_sense - trim.SENSE_MID_CODE) * step + electrode - model.ELECTRODE) * 1e15)
            assert abs(ratio) >= 0.025, (code_ref, code_sense, electrode, mid_ratio)
    assert sorted(code_ref for code_ref, _, _ in model.FIT_RUNS.values()) == list(model.KNOTS)


def test_fit_known_answer():
    found = model.fit(periods_of(KNOWN))
    assert found.k_sense == pytest.approx(22e3, rel=1e-9)
    assert found.sense_step == pytest.approx(1.4e-15, rel=1e-9)
    assert found.k_ref == pytest.approx(22e3, rel=1e-9)
    assert found.t0_sense == pytest.approx(9e-9, rel=1e-9)
    assert found.t0_ref == pytest.approx(6.7e-9, rel=1e-9)
    assert found.table == pytest.approx(KNOWN.table, abs=1e-21)


def test_fit_takes_the_sensing_slope_for_the_reference_ring():
    # a reference ring 10% steeper is read as a table 10% larger, exact at the knots
    steeper = model.Fit(t0_sense=9e-9, k_sense=22e3, sense_step=1.4e-15, t0_ref=6.7e-9,
                        k_ref=24.2e3, table=KNOWN.table)
    found = model.fit(periods_of(steeper))
    assert found.k_ref == pytest.approx(22e3, rel=1e-9)
    assert found.table == pytest.approx([value * 1.1 for value in KNOWN.table], abs=1e-21)
    for code in model.KNOTS:
        assert found.period_ref(code) == pytest.approx(steeper.period_ref(code), rel=1e-12)
    for code in range(trim.SENSE_CODES):
        assert found.period_sense(model.ELECTRODE, code) == pytest.approx(
            steeper.period_sense(model.ELECTRODE, code), rel=1e-12)


def test_fit_needs_every_run():
    periods = periods_of(KNOWN)
    del periods["code96"]
    with pytest.raises(model.ModelError, match="code96"):
        model.fit(periods)


def test_fit_refuses_a_falling_reference():
    periods = periods_of(KNOWN)
    (ref32, sense32), (ref64, sense64) = periods["code32"], periods["code64"]
    periods["code32"], periods["code64"] = (ref64, sense32), (ref32, sense64)
    with pytest.raises(model.ModelError, match="reference period"):
        model.fit(periods)


def test_fit_refuses_an_electrode_that_speeds_the_ring():
    periods = periods_of(KNOWN)
    periods["code96"], periods["code127"] = ((periods["code96"][0], periods["code127"][1]),
                                             (periods["code127"][0], periods["code96"][1]))
    with pytest.raises(model.ModelError, match="electrode"):
        model.fit(periods)


@pytest.mark.parametrize("shift", [0.0, -50e-12])
def test_fit_refuses_a_sensing_array_that_speeds_the_ring(shift):
    # the sensing period at code 31 set to, or below, the mid-code period
    periods = periods_of(KNOWN)
    periods["code64"] = (periods["code64"][0], KNOWN.period_sense(model.ELECTRODE) + shift)
    with pytest.raises(model.ModelError, match="sensing code 16 to 31"):
        model.fit(periods)


@pytest.mark.parametrize("name, ring", [("code64", 0), ("code96", 1), ("code127", 1)])
@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_fit_refuses_a_period_that_is_not_positive(name, ring, value):
    periods = periods_of(KNOWN)
    run = list(periods[name])
    run[ring] = value
    periods[name] = tuple(run)
    with pytest.raises(model.ModelError, match=f"{name} has a period that is not positive"):
        model.fit(periods)


def test_sensing_array_is_linear_in_its_code():
    assert KNOWN.sense_array(0) == 0.0
    assert KNOWN.sense_array(31) == pytest.approx(43.4e-15)
    assert KNOWN.period_sense(330e-15) == pytest.approx(9e-9 + 22e3 * (330e-15 + 22.4e-15))
    assert KNOWN.period_sense(330e-15, 24) - KNOWN.period_sense(330e-15) == pytest.approx(
        22e3 * 8 * 1.4e-15)
    for code in (32, -1):
        with pytest.raises(model.ModelError, match="sensing code"):
            KNOWN.period_sense(330e-15, code)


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


@pytest.mark.parametrize("log", [
    NOISE_LOG.replace("load_current", "load"),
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


def curved_node(periods=6, points=4000):
    # rises at 2e8 V/s up to 0.5 V and 4e8 V/s above, falls at 5e8 V/s above
    # 0.5 V and 1e9 V/s below, between 0.3 and 0.8 V
    legs = [(0.3, 0.5, 2e8), (0.5, 0.8, 4e8), (0.8, 0.5, -5e8), (0.5, 0.3, -1e9)]
    durations = [(end - start) / slope for start, end, slope in legs]
    period = sum(durations)
    time = np.linspace(0, periods * period, points * periods)
    phase = np.mod(time, period)
    value = np.empty_like(time)
    edge = 0.0
    for (start, end, slope), duration in zip(legs, durations):
        inside = (phase >= edge) & (phase < edge + duration)
        value[inside] = start + slope * (phase[inside] - edge)
        edge += duration
    return time, value, 1 / period


def test_ring_noise_known_answer():
    from dhacf import noise
    time, node, frequency = curved_node()
    upper = model.TripPoint(level=0.7, gain=-20, current=1e-4)
    lower = model.TripPoint(level=0.4, gain=-20, current=-2e-4)
    fits = (noise.NoiseFit(floor=1e-16, flicker=1e-10), noise.NoiseFit(floor=4e-16, flicker=3e-10))
    ring = model.ring_noise(frequency, time, node, (upper, lower), fits, 27, 0)
    # upper: arrival 4e8, start 5e8; lower: arrival 1e9, start 2e8
    c_upper = 1 / 4e8 + 1 / 5e8
    c_lower = 1 / 1e9 + 1 / 2e8
    assert ring.h == pytest.approx((c_upper**2 * 1e-10 + c_lower**2 * 3e-10) * frequency**2,
                                   rel=2e-3)
    kt = noise.BOLTZMANN * 300.15
    variance = (c_upper**2 * (1e-16 * frequency / 2 + kt / (1e-4 / 4e8))
                + c_lower**2 * (4e-16 * frequency / 2 + kt / (2e-4 / 1e9)))
    assert ring.jitter == pytest.approx(math.sqrt(variance), rel=2e-3)
    assert ring.h0 == pytest.approx(2 * variance * frequency, rel=4e-3)
    # the trip points keep their own spectra
    swapped = model.ring_noise(frequency, time, node, (upper, lower), fits[::-1], 27, 0)
    assert swapped.h != pytest.approx(ring.h, rel=0.05)


def test_phase_noise_known_answer():
    # 50 MHz, h0 = 1e-15, h = 1e-9: at 1 MHz flicker adds 1e-15 to the white 1e-15
    ring = model.RingNoise(frequency=50e6, h0=1e-15, h=1e-9, jitter=0.0)
    assert model.phase_noise_dbc(ring, 1e6) == pytest.approx(
        10 * math.log10(2.5e15 * 2e-15 / 2e12))
    # ten times closer in: 1/f^3 below the corner, 30 dB a decade
    assert model.phase_noise_dbc(ring, 1e3) - model.phase_noise_dbc(ring, 1e4) == pytest.approx(
        30, abs=0.05)


def test_count_variance_of_flicker():
    # flicker fm: 20 consecutive gates spread by N ln N / (N - 1) h in y
    h = 1e-9
    rings = [model.RingNoise(50e6, 0.0, h, 0.0), model.RingNoise(52e6, 0.0, h, 0.0)]
    found = model.count_variance(rings, 50000, 0.96)
    expected = (50000 * 0.96)**2 * 2 * 20 * math.log(20) / 19 * h
    assert found == pytest.approx(expected, rel=0.08)
    # both rings count, each by its own level
    one = model.count_variance(rings[:1], 50000, 0.96)
    assert found == pytest.approx(2 * one, rel=1e-6)
    louder = [model.RingNoise(50e6, 0.0, 4 * h, 0.0)]
    assert model.count_variance(louder, 50000, 0.96) == pytest.approx(4 * one, rel=1e-6)


def test_count_variance_of_white_jitter():
    # white fm averages down: h0 / (2 tau) for each gate
    rings = [model.RingNoise(50e6, 2e-16, 0.0, 0.0)]
    assert model.count_variance(rings, 50000, 1.0) == pytest.approx(
        50000**2 * 2e-16 / 2e-3, rel=0.01)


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
