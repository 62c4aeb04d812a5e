import pytest

from dhacf import array_deck

DECK = """trim step
.include ../circuit/trim_array.spice
xtrim inner b0 b1 b2 b3 b4 b5 b6 vdd 0 trim_array
.ic v(xtrim.xbit6_0.plate)=0.17
+ v(xnext.xbit0_0.plate)=0.17

.control
let value = v(xtrim.xbit0_0.plate)
.endc
"""


def netlist(skip=None, reverse=False, weights=7):
    ports = " ".join(f"b{bit}" for bit in range(weights))
    lines = [f".subckt trim_array node {ports} vdd vss"]
    for bit in range(weights):
        for unit in range(2**bit):
            if (bit, unit) == skip:
                continue
            plate = f"net_{bit}_{unit}"
            ends = f"{plate} b{bit} vss" if reverse else f"vss b{bit} {plate}"
            lines.append(f"X{bit}_{unit} {ends} vss sg13_lv_nmos w=1.5u l=0.13u")
    lines.append("X900 vss vss xdead_plate vss sg13_lv_nmos w=1.5u l=0.13u")
    lines.append("X901 node net_0_0 cap_cmim w=1.15u l=1.15u")
    return "\n".join(lines + [".ends"])


def test_plates_by_bit_either_end():
    for reverse in (False, True):
        found = array_deck.plates(netlist(reverse=reverse))
        assert [len(found[f"b{bit}"]) for bit in range(7)] == [1, 2, 4, 8, 16, 32, 64]
        assert found["b0"] == ["net_0_0"]
        assert "xdead_plate" not in sum(found.values(), [])


def test_missing_switch_fails():
    with pytest.raises(array_deck.DeckError, match="b5 has 31"):
        array_deck.plates(netlist(skip=(5, 3)))


def test_switch_without_vss_end_fails():
    text = netlist().replace("X0_0 vss b0 net_0_0", "X0_0 node b0 net_0_0")
    with pytest.raises(array_deck.DeckError, match="no single vss end"):
        array_deck.plates(text)


def test_adapt_includes_and_starts_every_open_plate():
    found = array_deck.plates(netlist())
    deck = array_deck.adapt(DECK, "/tmp/extracted/trim_array.spice", found)
    assert ".include /tmp/extracted/trim_array.spice" in deck
    assert deck.count("=0.17") == 64 + 63
    assert "v(xtrim.net_6_63)=0.17" in deck and "v(xnext.net_5_31)=0.17" in deck
    assert "v(xnext.net_6_0)" not in deck
    assert "let value = v(xtrim.net_0_0)" in deck
    assert "xbit" not in deck


def test_adapt_refuses_a_deck_without_the_array():
    found = array_deck.plates(netlist())
    with pytest.raises(array_deck.DeckError, match="include"):
        array_deck.adapt(DECK.replace(".include ../circuit/trim_array.spice\n", ""), "x.spice", found)
    with pytest.raises(array_deck.DeckError, match=r"\.ic block"):
        array_deck.adapt(DECK.replace(".ic", "*ic"), "x.spice", found)


def test_five_bit_array_opens_bit_4_below_and_bits_0_to_3_above():
    found = array_deck.plates(netlist(weights=5))
    assert [len(found[f"b{bit}"]) for bit in range(5)] == [1, 2, 4, 8, 16]
    deck = array_deck.adapt(DECK.replace("trim_array.spice", "sense_array.spice"), "/tmp/sense_array.spice", found)
    assert ".include /tmp/sense_array.spice" in deck
    assert deck.count("=0.17") == 16 + 15
    assert "v(xtrim.net_4_15)=0.17" in deck and "v(xnext.net_3_7)=0.17" in deck
    assert "v(xnext.net_4_0)" not in deck and "v(xtrim.net_3_0)" not in deck


def test_bit_ports_must_run_from_b0():
    with pytest.raises(array_deck.DeckError, match="b0 upwards"):
        array_deck.plates(netlist().replace(" b0 b1 ", " b1 b0 ", 1))
    with pytest.raises(array_deck.DeckError, match="subckt"):
        array_deck.plates(netlist().replace(".subckt", "*subckt"))


TYPICAL = """step
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
"""


def test_corners_swap_models_temperature_and_supply():
    slow = array_deck.corner(TYPICAL, "slow")
    assert "cornerMOSlv.lib mos_ss\n" in slow and "cornerCAP.lib cap_wcs\n" in slow
    assert ".temp -40\n" in slow and ".param vdd=1.08\n" in slow
    fast = array_deck.corner(TYPICAL, "fast")
    assert "cornerMOSlv.lib mos_ff\n" in fast and "cornerCAP.lib cap_bcs\n" in fast
    assert ".temp 125\n" in fast and ".param vdd=1.32\n" in fast
    assert array_deck.corner(TYPICAL, "tt") == TYPICAL


def test_corner_refuses_a_deck_without_its_typical_lines():
    with pytest.raises(array_deck.DeckError, match="cap_typ"):
        array_deck.corner(TYPICAL.replace("cap_typ", "cap_wcs"), "fast")
    with pytest.raises(array_deck.DeckError, match="unknown corner"):
        array_deck.corner(TYPICAL, "ss")
