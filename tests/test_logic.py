import re
import shutil
import stat
from pathlib import Path

import pytest

from dhacf import logic
from dhacf.logic import LogicError

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


# bench summary

def test_bench_passes_with_no_failure():
    assert logic.bench_failures(read("logic_bench_pass.log")) == 0


def test_bench_failures_are_counted():
    assert logic.bench_failures(read("logic_bench_failures.log")) == 3


@pytest.mark.parametrize("name, message", [
    ("logic_bench_garbled.log", "garbled"),
    ("logic_bench_twice.log", "2 summary lines"),
    ("logic_bench_miscount.log", "log lists 2"),
    ("logic_bench_unchecked.log", "no count"),
    ("logic_reset_pass.log", "garbled"),
])
def test_bad_bench_logs_fail(name, message):
    with pytest.raises(LogicError, match=message):
        logic.bench_failures(read(name))


@pytest.mark.parametrize("text", ["", "VCD info: dumpfile\n", "summary:\n"])
def test_bench_without_summary_fails(text):
    with pytest.raises(LogicError):
        logic.bench_failures(text)


# reset summary

def test_reset_passes_with_no_unknown():
    assert logic.reset_unknowns(read("logic_reset_pass.log")) == 0


def test_reset_unknowns_are_counted():
    assert logic.reset_unknowns(read("logic_reset_unknown.log")) == 2424


@pytest.mark.parametrize("name, message", [
    ("logic_reset_no_pulses.log", "no count after reset"),
    ("logic_reset_swapped.log", "garbled"),
    ("logic_bench_pass.log", "garbled"),
])
def test_bad_reset_logs_fail(name, message):
    with pytest.raises(LogicError, match=message):
        logic.reset_unknowns(read(name))


def test_reset_without_summary_fails():
    with pytest.raises(LogicError, match="no summary"):
        logic.reset_unknowns("")


# kit cell and primitive

def test_cell_is_cut_with_its_directives():
    text = logic.cut_cell(read("logic_cells.v"), "stand_gate")
    lines = text.splitlines()
    assert lines[:2] == ["// stand-in cell file", "// two cells in the kit's layout"]
    assert lines[2:4] == ["`timescale 1ns/10ps", "`celldefine"]
    assert lines[-1] == "`endcelldefine"
    assert "module stand_gate (GCLK, CLK, GATE);" in lines
    assert "stand_inv" not in text
    assert "stand_open" not in text


@pytest.mark.parametrize("name, message", [
    ("stand_missing", "appears 0 times"),
    ("stand_open", "no `endcelldefine"),
])
def test_bad_cells_fail(name, message):
    with pytest.raises(LogicError, match=message):
        logic.cut_cell(read("logic_cells.v"), name)


def test_primitive_is_cut_alone():
    text = logic.cut_primitive(read("logic_primitives.v"), "stand_latch")
    assert text.startswith("// stand-in primitive file\n")
    assert "primitive stand_latch (q, clk, d);" in text
    assert text.rstrip().endswith("endprimitive")
    assert "stand_buf" not in text


def test_missing_primitive_fails():
    with pytest.raises(LogicError, match="stand_flop"):
        logic.cut_primitive(read("logic_primitives.v"), "stand_flop")


def test_kit_clock_gate_is_cut():
    folder = logic.kit_folder()
    cell = logic.cut_cell((folder / "sg13g2_stdcell.v").read_text(), logic.CELL)
    primitive = logic.cut_primitive((folder / "sg13g2_udp.v").read_text(), logic.PRIMITIVE)
    assert "module sg13g2_lgcp_1 (GCLK, CLK, GATE);" in cell
    assert len(re.findall(r"^module ", cell, re.MULTILINE)) == 1
    assert "ihp_latch" in cell
    assert len(re.findall(r"^primitive ", primitive, re.MULTILINE)) == 1


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(LogicError, match="does not exist"):
        logic.kit_folder()


# whole run on stand-in tools

def executable(path, text):
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


@pytest.fixture
def tools(tmp_path, monkeypatch):
    # the stand-ins name their own commands, so PATH can hold them alone
    cat, touch = shutil.which("cat"), shutil.which("touch")
    tools = tmp_path / "bin"
    tools.mkdir()
    executable(tools / "iverilog",
               "#!/bin/sh\n"
               f"while [ $# -gt 0 ]; do [ \"$1\" = -o ] && {touch} \"$2\"; shift; done\n"
               "exit ${FAKE_COMPILE_RC:-0}\n")
    executable(tools / "vvp",
               "#!/bin/sh\n"
               "case \"$2\" in\n"
               f"*bench.vvp) {cat} \"$FAKE_BENCH_LOG\" ;;\n"
               f"*reset.vvp) {cat} \"$FAKE_RESET_LOG\" ;;\n"
               "esac\n")
    kit = tmp_path / "pdk" / logic.KIT_VERILOG
    kit.mkdir(parents=True)
    cells = read("logic_cells.v").replace("stand_gate", logic.CELL)
    (kit / "sg13g2_stdcell.v").write_text(cells)
    primitives = read("logic_primitives.v").replace("stand_latch", logic.PRIMITIVE)
    (kit / "sg13g2_udp.v").write_text(primitives)
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("FAKE_BENCH_LOG", str(CASES / "logic_bench_failures.log"))
    monkeypatch.setenv("FAKE_RESET_LOG", str(CASES / "logic_reset_unknown.log"))
    return tools


def test_run_prints_both_figures(tools, tmp_path, capsys):
    assert logic.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["failures = 3", "unknown_outputs = 2424"]
    assert lines[2].startswith("cpu_minutes = ") and len(lines) == 3
    assert (tmp_path / "run" / f"{logic.CELL}.v").is_file()
    assert (tmp_path / "run" / f"{logic.PRIMITIVE}.v").is_file()


def test_silent_bench_fails(tools, tmp_path, monkeypatch, capsys):
    empty = tmp_path / "empty.log"
    empty.write_text("")
    monkeypatch.setenv("FAKE_BENCH_LOG", str(empty))
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out
    assert "no summary" in captured.err


def test_failed_compile_fails(tools, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_COMPILE_RC", "1")
    assert logic.main() == 1
    assert "iverilog exited with 1" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["iverilog", "vvp"])
def test_missing_tool_fails(tools, name, capsys):
    (tools / name).unlink()
    assert logic.main() == 1
    assert f"{name} is not on PATH" in capsys.readouterr().err
