import numpy as np
import pytest

from dhacf import model, plots

HEADER = "* slow\n.lib models.lib mos_ss\n.temp -40\n.param vdd=1.08\n"
LOG = ("t0_sense_ns = 9\nk_sense_ps_per_ff = 22\nt0_ref_ns = 8\nk_ref_ps_per_ff = 24\n"
       "array_32_ff = 64\narray_64_ff = 128\narray_96_ff = 160\narray_127_ff = 191\ncode = 40\n")


def test_read_figures(tmp_path):
    (tmp_path / "command.log").write_text("fit done\n" + LOG)
    figures = plots.read_figures(tmp_path / "command.log")
    assert figures["k_ref_ps_per_ff"] == 24
    assert figures["code"] == 40


@pytest.mark.parametrize("text", ["", "nothing printed\n", "code = forty\n"])
def test_read_figures_refuses(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_figures(tmp_path / "command.log")


def test_read_figures_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="no such log"):
        plots.read_figures(tmp_path / "command.log")


def test_condition(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    assert plots.condition(tmp_path / "header.spice") == ("slow", -40.0)


@pytest.mark.parametrize("text", [HEADER.replace(".temp -40\n", ""), HEADER + ".temp 125\n",
                                  ".temp 27\n"])
def test_condition_refuses(tmp_path, text):
    (tmp_path / "header.spice").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.condition(tmp_path / "header.spice")


def test_collect_by_corner_and_temperature(tmp_path):
    for corner, temp in (("slow", -40), ("slow", 125)):
        run = tmp_path / "spec" / "sense" / f"{corner}{temp}"
        run.mkdir(parents=True)
        (run / "header.spice").write_text(f"* {corner}\n.temp {temp}\n")
        (run / "command.log").write_text(f"khz_per_ff = {50 if temp < 0 else 48}\n")
    found = plots.collect(tmp_path, "sense")
    assert found[("slow", -40.0)]["khz_per_ff"] == 50
    assert found[("slow", 125.0)]["khz_per_ff"] == 48
    with pytest.raises(plots.PlotError, match="no runs"):
        plots.collect(tmp_path, "model")


def test_fit_of_and_beat(tmp_path):
    (tmp_path / "command.log").write_text(LOG)
    fit = plots.fit_of(plots.read_figures(tmp_path / "command.log"))
    assert fit.k_sense == pytest.approx(22e3)
    assert fit.table == pytest.approx((0, 64e-15, 128e-15, 160e-15, 191e-15))
    beat = plots.beat_khz(fit, 40, np.array([330e-15, 334e-15]))
    # a heavier electrode slows the sensing ring, so the beat grows
    assert beat[1] > beat[0]
    expected = (1 / fit.period_ref(40) - 1 / fit.period_sense(330e-15)) / 1e3
    assert beat[0] == pytest.approx(expected)


def test_fit_of_refuses_a_missing_figure():
    with pytest.raises(plots.PlotError, match="array_96_ff"):
        plots.fit_of({"t0_sense_ns": 9, "k_sense_ps_per_ff": 22, "t0_ref_ns": 8,
                      "k_ref_ps_per_ff": 24, "array_32_ff": 64, "array_64_ff": 128,
                      "array_127_ff": 191})
