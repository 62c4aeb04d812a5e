from pathlib import Path

import numpy as np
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
    spice.run(RC_DECK.format(stop="70n"), tmp_path, "rc", outputs=["rc.dat"])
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
        spice.run(deck, tmp_path, "rc", outputs=["rc.dat"])


def test_error_in_log_fails(tmp_path):
    deck = RC_DECK.format(stop="40n").replace("wrdata rc.dat v(in) v(out)",
                                              "wrdata rc.dat v(in) v(nothing)")
    with pytest.raises(SimulationError, match="(?i)error"):
        spice.run(deck, tmp_path, "rc", outputs=["rc.dat"])


def test_unknown_model_fails(tmp_path):
    deck = RC_DECK.format(stop="40n").replace("c1 out 0 1p", "x1 out 0 cap_nokit w=1u l=1u")
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path, "rc", outputs=["rc.dat"])


def test_initial_condition_on_missing_node_fails(tmp_path):
    deck = RC_DECK.format(stop="40n").replace(".tran", ".ic v(xpair.nothing)=0\n.tran")
    with pytest.raises(SimulationError, match="non-existent node"):
        spice.run(deck, tmp_path, "rc", outputs=["rc.dat"])


def test_error_lines():
    text = (CASES / "ngspice_log_error.log").read_text()
    assert spice.error_lines(text) == ["Error: no such vector v(ref)"]
    assert spice.error_lines("Note: Simulation executed from .control section\n") == []
    assert spice.error_lines("Warning : IC on non-existent node - x, ignored\n")


# bench decks filled with parameters

DECK = """rc bench with two parameters
.include header.spice
.param width=1n load=1p
.param other={2*width}
vin in 0 pulse(0 1 0 10p 10p {width} 20n)
r1 in out 1k
c1 out 0 {load}
.end
"""


def deck_file(tmp_path, text=DECK):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    path = tmp_path / "bench.sp"
    path.write_text(text)
    return path


def test_fill_sets_defaults_and_includes(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".temp -40\n")
    text = spice.fill(deck_file(tmp_path), {"load": "2p", "width": "3n"},
                      {"header.spice": header})
    assert f".include {header.resolve()}" in text
    assert ".param width=3n load=2p" in text
    assert ".param other={2*width}" in text
    assert text.splitlines()[0] == "rc bench with two parameters"


def test_fill_resolves_local_includes_from_the_deck_folder(tmp_path):
    text = spice.fill(deck_file(tmp_path))
    assert f".include {(tmp_path / 'header.spice').resolve()}" in text


def test_fill_refuses_unknown_or_repeated_parameter(tmp_path):
    with pytest.raises(SimulationError, match="wdth has 0 defaults"):
        spice.fill(deck_file(tmp_path), {"wdth": "3n"})
    repeated = DECK.replace(".param other={2*width}", ".param width=2n")
    with pytest.raises(SimulationError, match="width has 2 defaults"):
        spice.fill(deck_file(tmp_path, repeated), {"width": "3n"})


def test_fill_does_not_touch_a_longer_name(tmp_path):
    text = DECK.replace(".param other={2*width}", ".param load_extra=5f")
    filled = spice.fill(deck_file(tmp_path, text), {"load": "7p"})
    assert ".param width=1n load=7p" in filled
    assert ".param load_extra=5f" in filled


def test_fill_refuses_missing_include_and_deck(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        spice.fill(deck_file(tmp_path), includes={"header.spice": tmp_path / "absent.spice"})
    with pytest.raises(SimulationError, match="no .include of netlist.spice"):
        spice.fill(deck_file(tmp_path), includes={"netlist.spice": tmp_path / "header.spice"})
    with pytest.raises(SimulationError, match="no such deck"):
        spice.fill(tmp_path / "absent.sp")
    with pytest.raises(SimulationError, match="title line"):
        spice.fill(deck_file(tmp_path, "* no title\n.end\n"))


def test_run_bench_keeps_each_run_in_its_folder(tmp_path):
    template = tmp_path / "rc.sp"
    template.write_text(RC_DECK.replace("{stop}", "70n").replace(
        "r1 in out 1k", ".param resistance=1k\nr1 in out {resistance}"))
    for value in ("1k", "2k"):
        spice.run_bench(template, tmp_path / value, {"resistance": value}, {},
                        outputs=["rc.dat"])
    assert (tmp_path / "1k" / "rc.sp").is_file() and (tmp_path / "2k" / "rc.log").is_file()

    # one time constant after the edge at 1 ns, then half of one
    for value, expected in (("1k", 1 - np.exp(-1)), ("2k", 1 - np.exp(-0.5))):
        time, vectors = measure.read_wrdata(tmp_path / value / "rc.dat")
        assert np.interp(2.005e-9, time, vectors["v(out)"]) == pytest.approx(expected, rel=0.02)
