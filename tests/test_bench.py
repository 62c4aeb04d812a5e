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
    assert calls[0]["stop_s"] == pytest.approx(160e-9)
    assert calls[0]["skip_s"] == pytest.approx(30e-9)
    for later in calls[1:]:
        assert later["stop_s"] == pytest.approx(150e-9)
        assert later["skip_s"] == pytest.approx(37.5e-9)


def test_each_condition_starts_with_a_full_run(condition, monkeypatch):
    calls = recorded_pair(monkeypatch, (60e6, 57.6e6))
    condition.pair()(64, 330e-15)
    condition.pair(condition.at(vdd=1.08))(64, 330e-15)
    assert [call["stop_s"] for call in calls] == pytest.approx([160e-9, 160e-9])


def test_condition_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_DIR"):
        bench.Condition()
