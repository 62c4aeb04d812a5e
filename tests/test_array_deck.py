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


def netlist(skip=None, reverse=False):
    lines = [".subckt trim_array node b0 b1 b2 b3 b4 b5 b6 vdd vss"]
    for bit in range(7):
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
