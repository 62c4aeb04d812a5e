import pytest

from dhacf import cost


def write(run, path, text):
    log = run / path / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


@pytest.fixture
def run(tmp_path):
    write(tmp_path, "spec/chain/tt", "code = 61\ncpu_minutes = 6.5\n")
    write(tmp_path, "spec/chain/slow", "cpu_minutes = 8\n")
    write(tmp_path, "spec/trim/slow_sample_1", "cpu_minutes = 1.25\n")
    write(tmp_path, "spec/trim/slow_sample_2", "cpu_minutes = 2.0\n")
    write(tmp_path, "spec/sense/tt_temp_-40", "cpu_minutes = 1.5\n")
    write(tmp_path, "faults/model/spec/model/fast", "cpu_minutes = 3.0\n")
    return tmp_path


def test_sums_by_bench_and_corner(run):
    table = cost.collect(run)
    assert table[("", "chain", "tt")] == [6.5, 1]
    assert table[("", "trim", "slow")] == [3.25, 2]
    assert table[("", "sense", "tt")] == [1.5, 1]
    assert table[("faults/model", "model", "fast")] == [3.0, 1]
    assert len(table) == 5


def test_report_rows_and_total(run):
    lines = cost.report(cost.collect(run))
    assert lines[0] == "| bench | tt | fast | slow | total |"
    assert "| chain | 6.5 |  | 8.0 | 14.5 |" in lines
    assert "| trim |  |  | 3.2 (2 runs) | 3.2 |" in lines
    assert "| model (faults/model) |  | 3.0 |  | 3.0 |" in lines
    assert lines[-1] == "| all |  |  |  | 22.2 |"


@pytest.mark.parametrize("text", ["code = 61\n", "cpu_minutes = 1\ncpu_minutes = 2\n",
                                  "cpu_minutes = fast\n", "cpu_minutes = -1\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    write(tmp_path, "spec/chain/tt", text)
    with pytest.raises(cost.CostError):
        cost.collect(tmp_path)


def test_empty_or_missing_run_fails(tmp_path):
    with pytest.raises(cost.CostError, match="no bench output"):
        cost.collect(tmp_path)
    with pytest.raises(cost.CostError, match="not a folder"):
        cost.collect(tmp_path / "absent")


def test_cpu_minutes_counts_waited_children():
    import subprocess
    import sys
    before = cost.cpu_minutes()
    subprocess.run([sys.executable, "-c", "import time\nstart = time.process_time()\n"
                    "while time.process_time() - start < 0.6: pass"], check=True)
    spent = (cost.cpu_minutes() - before) * 60
    assert 0.5 < spent < 3
