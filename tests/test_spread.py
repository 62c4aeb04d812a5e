import math
import shutil
from pathlib import Path

import pytest

from dhacf import spread

CASES = Path(__file__).parent / "cases"


def write_run(run, figures, seed=20001):
    # one sample folder a figure, named as signoff sim --seed 2 names them
    for corner, values in figures.items():
        for index, value in enumerate(values):
            folder = run / "spec" / "supply" / f"{corner}_sample_{seed + index}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(f"ratio = 0.04\nratio_shift_pct = {value}\n"
                                                f"cpu_minutes = 2.5\n")
    return run


def test_read_figure_from_a_supply_log():
    assert spread.read_figure(CASES / "spread_supply_sample.log") == pytest.approx(3.60438)


@pytest.mark.parametrize("log, message", [
    ("spread_supply_failed.log", "0 values of ratio_shift_pct"),
    ("spread_supply_garbled.log", "3.604.38 is not a number"),
    ("absent.log", "no such log"),
])
def test_read_figure_refuses(log, message):
    with pytest.raises(spread.SpreadError, match=message):
        spread.read_figure(CASES / log)


@pytest.mark.parametrize("text", ["ratio_shift_pct = 1.2\nratio_shift_pct = 1.3\n",
                                  "ratio_shift_pct = nan\n", "ratio_shift_pct =\n"])
def test_read_figure_refuses_twice_or_not_finite(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(spread.SpreadError):
        spread.read_figure(tmp_path / "command.log")


def test_statistics_known_answer(tmp_path):
    run = write_run(tmp_path, {"slow": [1.0, 2.0, 3.0, 4.0], "fast": [0.5, 0.5, 0.8, 1.0]})
    samples = spread.collect(run)
    slow = spread.statistics(samples["slow"], 4)
    assert slow["count"] == 4
    assert slow["mean"] == pytest.approx(2.5)
    # the sample sigma, not the population's 1.118
    assert slow["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert slow["limit"] == pytest.approx(2.5 + 3 * math.sqrt(5 / 3))
    fast = spread.statistics(samples["fast"], 4)
    assert fast["mean"] == pytest.approx(0.7)
    assert fast["sigma"] == pytest.approx(math.sqrt(0.18 / 3))


@pytest.mark.parametrize("values, worst", [([3.6, 0.8, 1.2], "slow_sample_20001"),
                                           ([0.8, 1.2, 3.6], "slow_sample_20003")])
def test_worst_sample_is_the_largest_shift(tmp_path, values, worst):
    samples = spread.collect(write_run(tmp_path, {"slow": values, "fast": [1.0, 2.0, 3.0]}))
    found = spread.statistics(samples["slow"], 3)
    assert found["worst"] == worst
    assert found["worst_value"] == pytest.approx(3.6)


def test_plain_corner_runs_are_not_samples(tmp_path):
    run = write_run(tmp_path, {"slow": [1.0, 2.0], "fast": [1.0, 3.0]})
    plain = run / "spec" / "supply" / "slow"
    plain.mkdir()
    (plain / "command.log").write_text("ratio_shift_pct = 9.9\n")
    samples = spread.collect(run)
    assert samples == {"slow": {"slow_sample_20001": 1.0, "slow_sample_20002": 2.0},
                       "fast": {"fast_sample_20001": 1.0, "fast_sample_20002": 3.0}}


def test_table_lines(tmp_path):
    run = write_run(tmp_path, {"slow": [1.0, 2.0, 3.0, 4.0], "fast": [0.5, 0.5, 0.8, 1.0]})
    lines = spread.table(spread.collect(run), 4)
    assert lines[2].split() == ["slow", "4", "2.500", "1.291", "slow_sample_20004", "4.000",
                                "6.373"]
    assert lines[3].split() == ["fast", "4", "0.700", "0.245", "fast_sample_20004", "1.000",
                                "1.435"]
    # aligned columns
    assert len({len(line) for line in lines[1:]}) == 1


def test_main_prints_the_table(tmp_path, capsys):
    write_run(tmp_path, {"slow": [1.0] * 19 + [2.0], "fast": [1.0] * 20})
    assert spread.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "slow_sample_20020" in printed
    assert printed.splitlines()[3].split()[:2] == ["fast", "20"]


def test_main_fails_on_fewer_samples(tmp_path, capsys):
    write_run(tmp_path, {"slow": [1.0] * 20, "fast": [1.0] * 19})
    assert spread.main([str(tmp_path)]) == 1
    assert "fast: 19 samples, 20 expected" in capsys.readouterr().err
    # more samples than expected fail too
    assert spread.main([str(tmp_path), "--samples", "19"]) == 1
    assert "slow: 20 samples, 19 expected" in capsys.readouterr().err


def test_main_fails_on_a_corner_with_no_samples(tmp_path, capsys):
    write_run(tmp_path, {"slow": [1.0, 2.0]})
    assert spread.main([str(tmp_path), "--samples", "2"]) == 1
    assert "fast: 0 samples, 2 expected" in capsys.readouterr().err


def test_main_fails_on_a_missing_folder(tmp_path, capsys):
    assert spread.main([str(tmp_path / "absent")]) == 1
    assert "no such folder" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["spread_supply_failed.log", "spread_supply_garbled.log", None])
def test_main_fails_on_a_bad_sample(tmp_path, capsys, case):
    write_run(tmp_path, {"slow": [1.0, 2.0], "fast": [1.0, 3.0]})
    log = tmp_path / "spec" / "supply" / "fast_sample_20002" / "command.log"
    if case:
        shutil.copy(CASES / case, log)
    else:
        log.unlink()
    assert spread.main([str(tmp_path), "--samples", "2"]) == 1
    assert "fast_sample_20002" in capsys.readouterr().err


def test_main_fails_on_a_sample_of_another_corner(tmp_path, capsys):
    write_run(tmp_path, {"slow": [1.0, 2.0], "fast": [1.0, 3.0], "tt": [1.0, 1.5]})
    assert spread.main([str(tmp_path), "--samples", "2"]) == 1
    assert "corner tt" in capsys.readouterr().err
    assert spread.main([str(tmp_path), "--samples", "2", "--corners", "slow,fast,tt"]) == 0


def test_main_refuses_one_sample(tmp_path):
    with pytest.raises(SystemExit):
        spread.main([str(tmp_path), "--samples", "1"])
