import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from dhacf import spice, trim
from dhacf.trim import TrimError

CASES = Path(__file__).parent / "cases"


def plant(ratio_of_code, f_ref_at_zero=56e6, f_ref_per_code=-20e3):
    calls = []

    def measure(code):
        calls.append(code)
        f_ref = f_ref_at_zero + f_ref_per_code * code
        return f_ref, f_ref * (1 - ratio_of_code(code))

    return measure, calls


def nearest_code(ratio_of_code, target=0.04):
    return min(range(128), key=lambda code: abs(ratio_of_code(code) - target))


# code search

def test_linear_plant():
    measure, calls = plant(lambda code: 0.04 + 0.0021 * (71.3 - code))
    result = trim.choose_code(measure)
    assert result.code == 71
    assert result.ratio == pytest.approx(0.04 + 0.0021 * 0.3)
    assert result.step == pytest.approx(-0.0021)
    assert calls == [64, 75, 71]
    assert len(set(calls)) == len(calls)
    assert set(result.measurements) == set(calls)


def test_linear_plant_rounds_to_nearer_code():
    measure, _ = plant(lambda code: 0.04 + 0.0021 * (40.6 - code))
    assert trim.choose_code(measure).code == 41


def test_nonlinear_plant():
    def bowed(code):
        return 0.075 - 0.00012 * code - 2.5e-6 * code**2

    expected = nearest_code(bowed)
    line_guess = round(16 + (0.04 - bowed(16)) * 96 / (bowed(112) - bowed(16)))
    assert abs(line_guess - expected) >= 3
    measure, calls = plant(bowed)
    result = trim.choose_code(measure)
    assert result.code == expected
    assert len(calls) <= 9


def drawn_array(code):
    # about 1.5 fF a code below 64 and 1.2 fF above, each carry of four bits 0.3 fF short
    below, above = min(code, 64), max(code - 64, 0)
    return 1.5e-15 * below + 1.2e-15 * above - 0.3e-15 * (code // 16)


@pytest.mark.parametrize("centre", [20.3, 35.6, 43.2, 47.9, 55.5, 61.4, 63.6, 64.4, 70.1,
                                    79.8, 87.3, 95.6, 96.4, 100.2, 112.7])
def test_drawn_array_plant(centre):
    # the ratio falls 1.2e-3 a femtofarad, as on the reference node, and crosses
    # 0.04 near centre
    def ratio(code):
        return 0.04 - 1.2e-3 * (drawn_array(code) - drawn_array(round(centre))) * 1e15 \
            - 1.2e-3 * (centre - round(centre)) * 1.4

    measure, calls = plant(ratio)
    result = trim.choose_code(measure)
    assert result.code == nearest_code(ratio)
    assert trim.MID_CODE in calls
    assert len(calls) <= 4


def test_drawn_array_plant_takes_three_runs_mostly():
    runs = []
    for tenth in range(200, 1130, 7):
        centre = tenth / 10

        def ratio(code, centre=centre):
            return 0.04 - 1.2e-3 * (drawn_array(code) - drawn_array(int(centre))) * 1e15 \
                - 1.2e-3 * (centre - int(centre)) * 1.4

        measure, calls = plant(ratio)
        assert trim.choose_code(measure).code == nearest_code(ratio)
        runs.append(len(calls))
    assert max(runs) <= 4
    assert np.mean(runs) <= 3.1


def test_rising_plant_works_too():
    measure, _ = plant(lambda code: 0.04 + 0.0018 * (code - 30.2))
    result = trim.choose_code(measure)
    assert result.code == 30
    assert result.step == pytest.approx(0.0018)


def test_out_of_range_is_clamped():
    measure, _ = plant(lambda code: 0.02 - 0.0015 * code)
    result = trim.choose_code(measure)
    assert result.code == 0
    assert result.step == pytest.approx(-0.0015)
    measure, _ = plant(lambda code: 0.6 - 0.0015 * code)
    assert trim.choose_code(measure).code == 127


def test_flat_plant_fails():
    measure, _ = plant(lambda code: 0.03)
    with pytest.raises(TrimError, match="does not move"):
        trim.choose_code(measure)


def test_dead_reference_fails():
    with pytest.raises(TrimError, match="not positive"):
        trim.choose_code(lambda code: (0.0, 0.0))


# figures

def test_ratio_and_residual_known_values():
    assert trim.beat_ratio(55e6, 52.8e6) == pytest.approx(0.04)
    slope = trim.ratio_per_ff(0.04, 0.0456, 4)
    assert slope == pytest.approx(0.0014)
    assert trim.residual_ff(0.0407, 0.04, slope) == pytest.approx(0.5)
    assert trim.residual_ff(0.0393, 0.04, slope) == pytest.approx(0.5)
    assert trim.offset_ff(0.0554, 0.04, slope) == pytest.approx(11.0)
    assert trim.step_ff(-0.0021, slope) == pytest.approx(1.5)


def test_residual_refuses_wrong_sign_sensitivity():
    slope = trim.ratio_per_ff(0.0456, 0.04, 4)
    with pytest.raises(TrimError, match="rise with the electrode"):
        trim.residual_ff(0.0407, 0.04, slope)
    with pytest.raises(TrimError):
        trim.residual_ff(0.0407, 0.04, 0.0)


def test_gate_cycles():
    assert trim.gate_cycles(140e6) == 140000
    assert trim.gate_cycles(55.0004e6) == 55000
    assert trim.gate_cycles(262.143e6) == 262143
    with pytest.raises(ValueError, match="262143"):
        trim.gate_cycles(300e6)
    with pytest.raises(ValueError):
        trim.gate_cycles(262.144e6)
    with pytest.raises(ValueError):
        trim.gate_cycles(0.0)


def test_procedure_on_synthetic_pair():
    calls = []

    def measure_at(code, electrode_f):
        calls.append((code, electrode_f))
        ratio = 0.04 + 0.0021 * (71.3 - code) + 0.0014 * (electrode_f - 330e-15) * 1e15
        f_ref = 55e6 - 15e3 * code
        return f_ref, f_ref * (1 - ratio)

    figures = trim.procedure(measure_at)
    assert list(figures) == ["code", "step_ff", "residual_ff", "offset_ff", "gate_cycles",
                             "f_ref_mhz", "f_s_mhz", "ratio"]
    assert figures["code"] == 71
    assert figures["step_ff"] == pytest.approx(1.5)
    assert figures["residual_ff"] == pytest.approx(0.45)
    assert figures["offset_ff"] == pytest.approx(7.3 * 1.5)
    assert figures["f_ref_mhz"] == pytest.approx(55 - 0.015 * 71)
    assert figures["f_s_mhz"] == pytest.approx(figures["f_ref_mhz"] * (1 - figures["ratio"]))
    assert figures["gate_cycles"] == round(figures["f_ref_mhz"] * 1e3)
    assert (71, pytest.approx(334e-15)) in calls
    assert len(calls) == 4


# pair deck

def filled(code):
    return spice.fill(trim.PAIR_DECK, dict(electrode="3.3e-13", **trim.pin_parameters(code)),
                      {"header.spice": CASES / "header_typical.spice",
                       "netlist.spice": CASES / "dhacf_standin.spice"})


def test_pin_parameters():
    pins = trim.pin_parameters(37)
    assert sorted(pins) == sorted([f"tr{k}" for k in range(7)] + [f"ts{k}" for k in range(5)])
    assert [pins[f"tr{k}"] for k in range(7)] == [1, 0, 1, 0, 0, 1, 0]
    assert [pins[f"ts{k}"] for k in range(5)] == [0, 0, 0, 0, 1]
    assert [trim.pin_parameters(5, 24)[f"ts{k}"] for k in range(5)] == [0, 0, 0, 1, 1]
    assert [trim.pin_parameters(5, 6)[f"ts{k}"] for k in range(5)] == [0, 1, 1, 0, 0]
    assert [trim.pin_parameters(127, 31)[f"ts{k}"] for k in range(5)] == [1] * 5


@pytest.mark.parametrize("code_sense", [32, 64, -1])
def test_pin_parameters_refuse_a_sensing_code_outside_five_bits(code_sense):
    with pytest.raises(TrimError, match=f"sensing code {code_sense} is outside 0..31"):
        trim.pin_parameters(64, code_sense)


def test_pair_folder_names_a_sensing_code_off_mid():
    assert trim.pair_folder("fit", 96, 330e-15).name == "pair_code96_electrode330p000ff"
    assert trim.pair_folder("fit", 96, 330e-15, 16).name == "pair_code96_electrode330p000ff"
    assert trim.pair_folder("fit", 96, 330e-15, 24).name == \
        "pair_code96_electrode330p000ff_sense24"
    assert trim.pair_folder("fit", 0, 340e-15, 0).name == "pair_code0_electrode340p000ff_sense0"


def test_pair_deck_filled():
    deck = filled(37)
    assert ".param tr0=1 tr1=0 tr2=1 tr3=0 tr4=0 tr5=1 tr6=0" in deck
    assert ".param ts0=0 ts1=0 ts2=0 ts3=0 ts4=1\n" in deck
    assert "ts5" not in deck and "ts6" not in deck
    assert ".param electrode=3.3e-13 stop=140n step=50p" in deck
    assert f".include {(CASES / 'header_typical.spice').resolve()}" in deck
    assert f".include {(trim.PAIR_DECK.parent / 'macro.spice').resolve()}" in deck
    assert ".ic v(electrode)=0 v(xdut.xpair.load_r)=0" in deck


def test_pair_deck_refuses_bad_code():
    with pytest.raises(TrimError, match="outside"):
        filled(128)
    with pytest.raises(TrimError, match="outside"):
        filled(-1)


def test_measure_pair_needs_header_and_netlist(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(TrimError, match="SIGNOFF_HEADER is not set"):
        trim.measure_pair(64, 330e-15, tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header_typical.spice"))
    with pytest.raises(TrimError, match="SIGNOFF_NETLIST is not set"):
        trim.measure_pair(64, 330e-15, tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(TrimError, match="does not exist"):
        trim.measure_pair(64, 330e-15, tmp_path)


def test_supply_voltage_from_header(tmp_path, monkeypatch):
    assert trim.supply_voltage(CASES / "header_typical.spice") == pytest.approx(1.2)
    bare = tmp_path / "bare.spice"
    bare.write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert trim.supply_voltage(bare) == pytest.approx(1.08)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(TrimError, match="sets no vdd"):
        trim.supply_voltage(bare)


def test_measure_pair_on_stand_in(tmp_path):
    # two identical rings, the reference loaded by about 300 fF of cap_cmim and
    # 150 fF more at codes of 64 and above
    assert shutil.which("ngspice"), "ngspice is needed"
    assert os.environ.get("SPICE_USERINIT_DIR"), "SPICE_USERINIT_DIR must hold the kit's osdi loads"
    header = CASES / "header_typical.spice"
    netlist = CASES / "dhacf_standin.spice"
    options = dict(header=header, netlist=netlist, stop_s=120e-9, skip_s=40e-9)
    light = trim.measure_pair(0, 200e-15, tmp_path, **options)
    heavy = trim.measure_pair(0, 400e-15, tmp_path, **options)
    assert light[1] > light[0] * 1.1
    assert heavy[1] < heavy[0] / 1.1
    assert heavy[0] == pytest.approx(light[0], rel=2e-3)
    assert 20e6 < heavy[1] < heavy[0] < 200e6

    # the trim pin reaches the reference ring, not the sensing ring
    trimmed = trim.measure_pair(64, 400e-15, tmp_path, **options)
    assert trimmed[0] < heavy[0] / 1.1
    assert trimmed[1] == pytest.approx(heavy[1], rel=2e-3)
    assert (tmp_path / "pair_code64_electrode400p000ff" / "pair.dat").is_file()

    # the stand-in's sensing pins load a gate each and move neither ring
    sensed = trim.measure_pair(64, 400e-15, tmp_path, code_sense=31, **options)
    assert sensed == pytest.approx(trimmed, rel=2e-3)
    assert (tmp_path / "pair_code64_electrode400p000ff_sense31" / "pair.dat").is_file()
