from pathlib import Path

import pytest

from dhacf import measure, spice
from dhacf.spice import SimulationError

CASES = Path(__file__).parent / "cases"

RC_DECK = """rc step for the simulation wrapper
vin in 0 pulse(0 1 1n 10p 10p 10n 20n)
r1 in out 1k
c1 out 0 1p
.tran 10p {stop} 0 10p
.control
save in out
run
set wr_singlescale
set wr_vecnames
wrdata rc.dat v(in) v(out)
.endc
.end
"""


def test_run_writes_deck_log_and_output(tmp_path):
    spice.run(RC_DECK.format(stop="70n"), tmp_path, "rc", 300, outputs=["rc.dat"])
    assert (tmp_path / "rc.sp").is_file()
    assert "No. of Data Rows" in (tmp_path / "rc.log").read_text()
    time, vectors = measure.read_wrdata(tmp_path / "rc.dat", names=["v(in)", "v(out)"])
    rises = measure.crossings(time, vectors["v(in)"], 0.5, "rise")
    assert rises[0] == pytest.approx(1.005e-9, abs=1e-12)
    assert measure.frequency(rises) == pytest.approx(50e6, rel=1e-6)


def test_stale_output_does_not_pass(tmp_path):
    (tmp_path / "rc.dat").write_text("left over\n")
    deck = RC_DECK.format(stop="40n").replace("wrdata rc.dat", "wrdata other.dat")
    with pytest.raises(SimulationError, match="wrote no rc.dat"):
        spice.run(deck, tmp_path, "rc", 300, outputs=["rc.dat"])


def test_error_in_log_fails(tmp_path):
    deck = RC_DECK.format(stop="40n").replace("wrdata rc.dat v(in) v(out)",
                                              "wrdata rc.dat v(in) v(nothing)")
    with pytest.raises(SimulationError, match="(?i)error"):
        spice.run(deck, tmp_path, "rc", 300, outputs=["rc.dat"])


def test_unknown_model_fails(tmp_path):
    deck = RC_DECK.format(stop="40n").replace("c1 out 0 1p", "x1 out 0 cap_nokit w=1u l=1u")
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path, "rc", 300, outputs=["rc.dat"])


def test_initial_condition_on_missing_node_fails(tmp_path):
    deck = RC_DECK.format(stop="40n").replace(".tran", ".ic v(xpair.nothing)=0\n.tran")
    with pytest.raises(SimulationError, match="non-existent node"):
        spice.run(deck, tmp_path, "rc", 300, outputs=["rc.dat"])


def test_timeout_is_a_failure(tmp_path):
    deck = RC_DECK.format(stop="1").replace(".tran 10p", ".tran 1p").replace(
        "0 10p", "0 1p")
    with pytest.raises(SimulationError, match="ran past"):
        spice.run(deck, tmp_path, "rc", 2, outputs=["rc.dat"])
    assert "guard" in (tmp_path / "rc.log").read_text()


def test_error_lines():
    text = (CASES / "ngspice_log_error.log").read_text()
    assert spice.error_lines(text) == ["Error: no such vector v(ref)"]
    assert spice.error_lines("Note: Simulation executed from .control section\n") == []
    assert spice.error_lines("Warning : IC on non-existent node - x, ignored\n")
