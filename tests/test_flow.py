from pathlib import Path

import pytest

from dhacf import flow
from dhacf.flow import FlowError

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


# routing reports

def test_drc_entries_counted():
    assert flow.count_drc_violations(text("flow_drc_three.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert flow.count_drc_violations(text("flow_drc_clean.rpt")) == 0


def test_drc_entry_without_box_fails():
    with pytest.raises(FlowError, match="line 3"):
        flow.count_drc_violations(text("flow_drc_cut.rpt"))


def test_drc_report_cut_inside_entry_fails():
    with pytest.raises(FlowError, match="ends inside an entry"):
        flow.count_drc_violations("violation type: Short\n\tsrcs: net:a net:b\n")


def test_unrouted_nets_counted():
    assert flow.count_unrouted_nets(text("flow_unrouted_two.rpt")) == 2
    assert flow.count_unrouted_nets(text("flow_unrouted_clean.rpt")) == 0


@pytest.mark.parametrize("case, message", [
    ("flow_unrouted_miscount.rpt", "lists 2 nets but totals 3"),
    ("flow_unrouted_no_total.rpt", "no total"),
])
def test_bad_unrouted_reports_fail(case, message):
    with pytest.raises(FlowError, match=message):
        flow.count_unrouted_nets(text(case))


def test_unrouted_report_with_stray_text_fails():
    with pytest.raises(FlowError, match="line 1"):
        flow.count_unrouted_nets("routed all\nunrouted nets = 0\n")


# corner timing

def test_worst_is_hold_when_hold_is_lower():
    setup, hold = flow.worst_slacks(text("flow_timing_hold_worse.log"))
    assert (setup, hold) == (pytest.approx(3.2644), pytest.approx(0.3407))
    assert flow.worst_of(setup, hold) == pytest.approx(0.3407)


def test_worst_is_setup_when_setup_is_lower():
    setup, hold = flow.worst_slacks(text("flow_timing_setup_worse.log"))
    assert (setup, hold) == (pytest.approx(0.0412), pytest.approx(0.2873))
    assert flow.worst_of(setup, hold) == pytest.approx(0.0412)


def test_negative_slack_stays_negative():
    log = "worst slack max -0.1250\nworst slack min 0.0300\ntiming done\n"
    setup, hold = flow.worst_slacks(log)
    assert flow.worst_of(setup, hold) == pytest.approx(-0.125)
    assert flow.worst_of(hold, setup) == pytest.approx(-0.125)


@pytest.mark.parametrize("case, message", [
    ("flow_timing_unconstrained.log", "missing set_input_delay"),
    ("flow_timing_no_paths.log", "not a number: INF"),
    ("flow_timing_cut.log", "stops before its end"),
])
def test_bad_timing_logs_fail(case, message):
    with pytest.raises(FlowError, match=message):
        flow.worst_slacks(text(case))


def test_timing_log_without_hold_fails():
    with pytest.raises(FlowError, match="0 lines of worst min slack"):
        flow.worst_slacks("worst slack max 1.0\ntiming done\n")


# power

def test_total_power_in_milliwatts():
    assert flow.total_power_mw(text("flow_power.log")) == pytest.approx(0.081661)


def test_every_pin_from_the_workload():
    assert flow.check_annotation(text("flow_power.log")) == 1051


@pytest.mark.parametrize("case, check, message", [
    ("flow_power_unannotated.log", "annotation", "212 pins have no activity"),
    ("flow_power_garbled.log", "total", "not understood"),
    ("flow_power_no_total.log", "total", "0 Total rows"),
])
def test_bad_power_logs_fail(case, check, message):
    parse = flow.check_annotation if check == "annotation" else flow.total_power_mw
    with pytest.raises(FlowError, match=message):
        parse(text(case))


def test_power_rows_must_add_up():
    log = text("flow_power.log").replace("8.1661e-05 100.0%", "1.6332e-04 100.0%")
    with pytest.raises(FlowError, match="does not add up"):
        flow.total_power_mw(log)


def test_workload_count():
    assert flow.workload_count(text("flow_workload.log")) == 2200
    with pytest.raises(FlowError, match="0 count lines"):
        flow.workload_count("VCD info: dumpfile workload.vcd opened for output.\n")


# cell count

def test_cell_count_from_final_metrics():
    assert flow.cell_count(text("flow_metrics.json")) == 311


def test_cut_metrics_fail():
    with pytest.raises(FlowError, match="not JSON"):
        flow.cell_count(text("flow_metrics_cut.json"))


def test_metrics_without_count_fail():
    with pytest.raises(FlowError, match="no standard-cell count"):
        flow.cell_count('{"finish__design__instance__count": 311}')


# whole script

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_no_flow_exits_non_zero(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    assert "FLOW_HOME does not hold the flow" in capsys.readouterr().err


def test_failed_flow_exits_non_zero(monkeypatch, tmp_path, capsys):
    (tmp_path / "Makefile").write_text("finish:\n\t@echo routing stopped; false\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    error = capsys.readouterr().err
    assert "the flow failed" in error and "routing stopped" in error


def test_flow_gets_no_job_slots_of_a_calling_make(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setenv("MAKEFLAGS", " -j2 --jobserver-auth=3,4")
    monkeypatch.setenv("MAKELEVEL", "1")
    monkeypatch.setattr(flow, "run", lambda command, log, cwd, env=None, what=None:
                        seen.update(env=env))
    flow.run_flow(tmp_path, tmp_path)
    assert "MAKEFLAGS" not in seen["env"] and "MAKELEVEL" not in seen["env"]
    assert seen["env"]["PATH"] == flow.os.environ["PATH"]
