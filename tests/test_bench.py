from pathlib import Path

import pytest

from dhacf import bench, trim

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def condition(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header_typical.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "dhacf_standin.spice"))
    return bench.Condition()


def recorded_pair(monkeypatch, frequencies):
    calls = []

    def measure_pair(code, electrode_f, folder, header, netlist, **lengths):
        calls.append(lengths)
        return frequencies
    monkeypatch.setattr(trim, "measure_pair", measure_pair)
    return calls


@pytest.mark.parametrize("frequencies", [(50e6, 40e6), (40e6, 50e6)])
def test_pair_runs_are_counted_in_periods_of_the_slower_ring(condition, monkeypatch,
                                                             frequencies):
    calls = recorded_pair(monkeypatch, frequencies)
    measure_at = condition.pair()
    for code in (64, 96, 70):
        measure_at(code, 330e-15)
    assert calls[0]["stop_s"] == pytest.approx(140e-9)
    assert calls[0]["skip_s"] == pytest.approx(30e-9)
    for later in calls[1:]:
        assert later["stop_s"] == pytest.approx(125e-9)
        assert later["skip_s"] == pytest.approx(37.5e-9)


def test_each_condition_starts_with_a_full_run(condition, monkeypatch):
    calls = recorded_pair(monkeypatch, (60e6, 57.6e6))
    condition.pair()(64, 330e-15)
    condition.pair(condition.at(vdd=1.08))(64, 330e-15)
    assert [call["stop_s"] for call in calls] == pytest.approx([140e-9, 140e-9])


def test_a_nearby_period_cuts_the_first_run(condition, monkeypatch):
    # 5 periods and 1.5 to settle, each of a ring a tenth slower than 20 ns
    calls = recorded_pair(monkeypatch, (52e6, 50e6))
    measure_at = condition.pair(condition.at(temp=125), period=20e-9)
    measure_at(64, 330e-15)
    measure_at(70, 330e-15)
    assert [call["stop_s"] for call in calls] == pytest.approx([110e-9, 110e-9])
    assert [call["skip_s"] for call in calls] == pytest.approx([33e-9, 33e-9])


def test_condition_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_DIR"):
        bench.Condition()


def ripple_stand_in(monkeypatch, beats, edges=2):
    # the pair follows the code, and each chain run returns the beat of its own name
    def measure_pair(code, electrode_f, folder, header, netlist, **lengths):
        return 56.146e6 - 10e3 * (code - 60), 53.9e6

    def run_chain(condition, code, beat_hz, name, ripple=False):
        return dict(f_ref=56e6, f_s=53.9e6, f_beat=beats.get((code, ripple), 2.1e6),
                    edges=edges, periods=5, power=1e-4)
    monkeypatch.setattr(trim, "measure_pair", measure_pair)
    monkeypatch.setattr(bench, "run_chain", run_chain)


def trimmed_code(condition):
    result = bench.trimmed(condition.pair())
    return result.code


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_steps_reports_the_worst_code(condition, monkeypatch, capsys, order):
    ripple_stand_in(monkeypatch, {})
    code = trimmed_code(condition)
    capsys.readouterr()
    low, high = code - 8 * order, code + 8 * order
    ripple_stand_in(monkeypatch, {(low, True): 2.1e6 * 1.02, (high, True): 2.1e6 * 0.97})
    assert bench.bench_ripple_steps(condition) == 0
    printed = capsys.readouterr().out
    assert f"beat_shift_pct_code{low} = 2\n" in printed
    assert "beat_shift_pct_worst = 3\n" in printed


def test_ripple_steps_fails_on_a_broken_beat(condition, monkeypatch):
    ripple_stand_in(monkeypatch, {}, edges=3)
    with pytest.raises(bench.BenchError, match="3 output edges"):
        bench.bench_ripple_steps(condition)


@pytest.mark.parametrize("beat_hz", [0.0, -3.6e6])
def test_chain_needs_a_faster_reference(condition, beat_hz):
    with pytest.raises(bench.BenchError, match="reference ring the faster"):
        bench.run_chain(condition, 0, beat_hz, "chain")
    assert not (condition.folder / "chain").exists()
