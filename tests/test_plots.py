import numpy as np
import pytest

from dhacf import model, plots

HEADER = "* slow\n.lib models.lib mos_ss\n.temp -40\n.param vdd=1.08\n"
LOG = ("t0_sense_ns = 9\nk_sense_ps_per_ff = 22\nsense_step_ff = 1.4\nt0_ref_ns = 8\n"
       "k_ref_ps_per_ff = 24\narray_32_ff = 64\narray_64_ff = 128\narray_96_ff = 160\n"
       "array_127_ff = 191\ncode = 40\n")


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
    assert fit.k_ref == pytest.approx(24e3)
    assert fit.sense_step == pytest.approx(1.4e-15)
    assert fit.table == pytest.approx((0, 64e-15, 128e-15, 160e-15, 191e-15))
    assert fit.period_sense(330e-15) == pytest.approx(9e-9 + 22e3 * (330e-15 + 16 * 1.4e-15))
    beat = plots.beat_khz(fit, 40, np.array([330e-15, 334e-15]))
    # a heavier electrode slows the sensing ring, so the beat grows
    assert beat[1] > beat[0]
    expected = (1 / fit.period_ref(40) - 1 / fit.period_sense(330e-15)) / 1e3
    assert beat[0] == pytest.approx(expected)


@pytest.mark.parametrize("missing", ["array_96_ff", "sense_step_ff", "k_ref_ps_per_ff"])
def test_fit_of_refuses_a_missing_figure(tmp_path, missing):
    (tmp_path / "command.log").write_text(LOG)
    figures = plots.read_figures(tmp_path / "command.log")
    del figures[missing]
    with pytest.raises(plots.PlotError, match=missing):
        plots.fit_of(figures)


VALUES = ("row,where,value,unit,netlist\n"
          "power,tt,0.141,mW,schematic\n"
          "sensitivity,slow -40 C,50.2,kHz/fF,schematic\n"
          "sensitivity,tt -40 C,66.0,kHz/fF,schematic\n"
          "sensitivity,fast 125 C,75.8,kHz/fF,schematic\n")
ROWS = {"power": {"about": "supply power", "unit": "mW", "max": 0.3},
        "sensitivity": {"about": "beat change per fF", "unit": "kHz/fF", "min": 40},
        "resolution": {"about": "3-sigma resolution", "unit": "aF", "max": 200}}


def test_characteristics_min_typical_max(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    table = plots.characteristics(plots.read_values(tmp_path / "values.csv"), ROWS)
    block = table.split("* - beat change per fF")[1].splitlines()
    assert [line.strip() for line in block[1:9]] == [
        "- 50.2", "- 66", "- 75.8", "- kHz/fF", "- at least 40", "- met", "- slow, tt, fast",
        "- extracted core"]
    # a row with no value is left out
    assert "3-sigma resolution" not in table


@pytest.mark.parametrize("text", ["row,where,value\n", "row,where,value\npower,tt,lots\n"])
def test_read_values_refuses(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_values(tmp_path / "values.csv")


def test_splice_replaces_one_block():
    text = "intro\n.. table begin\nold\n.. table end\nrest\n"
    assert plots.splice(text, "table", "new\n") == "intro\n.. table begin\n\nnew\n\n.. table end\nrest\n"
    with pytest.raises(plots.PlotError):
        plots.splice(text + ".. table begin\n", "table", "new\n")
    with pytest.raises(plots.PlotError):
        plots.splice("intro\n", "table", "new\n")


def test_array_table_is_the_reference_array():
    fit = model.Fit(t0_sense=9e-9, k_sense=22e3, sense_step=1.4e-15, t0_ref=8e-9, k_ref=22e3,
                    table=(0.0, 49e-15, 96.9e-15, 134.4e-15, 170.5e-15))
    lines = plots.array_table(fit).splitlines()
    assert lines[1] == "trim_ref code  capacitance (fF)"
    assert "64             96.9" in lines and "127            170.5" in lines
    assert len(lines) == 3 + 5 + 1


@pytest.mark.parametrize("row, figures, expected", [
    ({"max": 3}, [1.0, 2.9], "met"),
    ({"max": 3}, [2.9, 3.1], "open"),
    ({"min": 40}, [41.0, 39.0], "open"),
    ({"max": 5, "stretch": True}, [9.0], "missed, stretch"),
    ({"stretch": True}, [9.0], "reported"),
])
def test_status(row, figures, expected):
    assert plots.status(row, figures) == expected


def test_where_text():
    assert plots.where_text(["tt temp=-40", "tt temp=125", "slow temp=-40"]) == "tt, slow"
    assert plots.where_text(["slow sample 1", "slow sample 2", "fast sample 1"]) == \
        "slow, fast, 3 samples"


def test_model_figures_needs_each_figure():
    with pytest.raises(plots.PlotError, match="code"):
        plots.model_figures({"tt": {"f_ref_mhz": 56.1}})


SHARES = {"upper_share_10hz_xring_xn1": 0.47, "upper_share_10hz_xring_xn3": 0.14,
          "upper_share_10hz_xring_xn2": 0.24, "upper_share_1mhz_xring_xp1": 0.41,
          "lower_share_10hz_xring_xp2": 0.37, "lower_share_1mhz_xring_xp2": 0.5,
          "lower_share_1mhz_xring_xn1": 0.21}


def test_contributions_in_falling_order():
    table = plots.contributions(SHARES)
    assert "upper        10 Hz      xring.xn1 47%, xring.xn2 24%, xring.xn3 14%" in table
    assert "lower        1 MHz      xring.xp2 50%, xring.xn1 21%" in table


def test_contributions_need_every_trip_point():
    shares = {name: value for name, value in SHARES.items() if not name.startswith("lower_share_10hz")}
    with pytest.raises(plots.PlotError, match="lower"):
        plots.contributions(shares)


NOISE = {"frequency_sense_mhz": 54.0, "frequency_ref_mhz": 56.0, "h_sense": 5e-10,
         "h_ref": 5e-10, "h0_sense": 2e-15, "h0_ref": 2e-15, "jitter_sense_ps": 4.0,
         "jitter_ref_ps": 4.0, "sensitivity_khz_per_ff": 64.0,
         "count_error_sigma_quantization": 0.43, "f_ref_mhz": 56.0, "f_s_mhz": 53.8}


def test_resolution_against_gate():
    gates = np.array([0.1e-3, 1e-3, 10e-3])
    parts = plots.resolution_against_gate(NOISE, gates)
    # quantization: 3 * 0.43 counts at 64 counts a fF and 1 ms, ten times less a count at 0.1 ms
    assert parts["quantization"] == pytest.approx([201.6, 20.16, 2.016], rel=1e-3)
    # flicker: the same attofarads at every gate, 3 sqrt(2 x 3.15 h) 56e3 x 0.96 counts at 1 ms
    counts = 3 * np.sqrt(2 * 20 * np.log(20) / 19 * 5e-10) * 56e3 * 53.8 / 56.0
    assert parts["flicker"][1] == pytest.approx(counts / 64e-3, rel=0.03)
    assert parts["flicker"] == pytest.approx(parts["flicker"][1], rel=0.05)
    # white jitter falls as the square root of the gate
    assert parts["white"][0] / parts["white"][2] == pytest.approx(10, rel=0.02)
    assert parts["all"] == pytest.approx(np.sqrt(parts["flicker"]**2 + parts["white"]**2
                                                 + parts["quantization"]**2))


def test_resolution_against_gate_needs_the_noise():
    figures = dict(NOISE)
    del figures["h_ref"]
    with pytest.raises(plots.PlotError, match="h_ref"):
        plots.resolution_against_gate(figures, np.array([1e-3]))


def test_model_figures_print_the_sensing_step():
    figures = {name: 1.0 for name in plots.MODEL_FIGURES}
    figures["sense_step_ff"] = 1.43
    lines = plots.model_figures({"tt": figures}).splitlines()
    row = lines.index("   * - sensing array step, one code")
    assert lines[row + 1:row + 3] == ["     - fF", "     - 1.43"]
