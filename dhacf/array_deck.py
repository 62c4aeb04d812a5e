"""Point an array step deck at an extracted trim_array or sense_array.

The deck lists the open bottom plates of its two arrays by their schematic
names, which the flat extracted netlist does not keep. Each plate is found
again as the non-vss end of a switch gated by a bit line. xtrim sits below the
top bit's carry and xnext above it, so xtrim's top bit and xnext's lower bits
are open. A corner other than tt swaps the model sections, temperature and
supply of the typical deck.

python3 -m dhacf.array_deck DECK EXTRACTED OUT [CORNER]
"""
import re
import sys
from pathlib import Path

INCLUDE = re.compile(r"(?m)^\.include\s+\S*_array\.spice\s*$")
INITIAL = re.compile(r"(?m)^\.ic .*\n(?:\+.*\n)*")
SUBCKT = re.compile(r"(?mi)^\.subckt\s+\S+\s+(.*)$")
PROBE = "xtrim.xbit0_0.plate"
LEVEL = 0.17

# typical line and its replacement at each corner, as in signoff/ro_pair.toml
TYPICAL = {"mos": "mos_tt", "cap": "cap_typ", "temp": ".temp 27", "vdd": ".param vdd=1.2"}
CORNERS = {
    "tt": TYPICAL,
    "slow": {"mos": "mos_ss", "cap": "cap_wcs", "temp": ".temp -40", "vdd": ".param vdd=1.08"},
    "fast": {"mos": "mos_ff", "cap": "cap_bcs", "temp": ".temp 125", "vdd": ".param vdd=1.32"},
}


class DeckError(RuntimeError):
    pass


def bit_lines(netlist):
    """Bit ports of the extracted subcircuit, b0 upwards."""
    match = SUBCKT.search(netlist)
    if not match:
        raise DeckError("no .subckt line in the extracted netlist")
    bits = [port for port in match.group(1).split() if re.fullmatch(r"b\d+", port)]
    if not bits or bits != [f"b{bit}" for bit in range(len(bits))]:
        raise DeckError(f"bit ports are not b0 upwards: {' '.join(bits) or 'none'}")
    return bits


def plates(netlist):
    """Bit line to the plate nets of its switches, from a flat netlist."""
    bits = bit_lines(netlist)
    found = {bit: [] for bit in bits}
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] != "sg13_lv_nmos":
            continue
        drain, gate, source = fields[1:4]
        if gate not in found:
            continue
        if (drain == "vss") == (source == "vss"):
            raise DeckError(f"switch on {gate} has no single vss end: {line.strip()}")
        found[gate].append(source if drain == "vss" else drain)
    for index, (bit, nets) in enumerate(found.items()):
        if len(nets) != 2**index:
            raise DeckError(f"{bit} has {len(nets)} switches, expected {2**index}")
    return found


def corner(deck, name):
    """The typical deck moved to another corner; every typical line must be there once."""
    if name not in CORNERS:
        raise DeckError(f"unknown corner {name}, expected one of {', '.join(CORNERS)}")
    for key, typical in TYPICAL.items():
        pattern = re.compile(rf"(?m)^(\.lib\s+\S+\s+)?{re.escape(typical)}[ \t]*$")
        deck, count = pattern.subn(lambda match: (match.group(1) or "") + CORNERS[name][key], deck)
        if count != 1:
            raise DeckError(f"expected one '{typical}' line in the deck, found {count}")
    return deck


def adapt(deck, netlist_path, found):
    """The deck with the extracted array included and its plates started."""
    deck, count = INCLUDE.subn(f".include {netlist_path}", deck)
    if count != 1:
        raise DeckError(f"expected one array include in the deck, found {count}")
    bits = list(found)
    starts = [f"v(xtrim.{net})={LEVEL}" for net in found[bits[-1]]]
    starts += [f"v(xnext.{net})={LEVEL}" for bit in bits[:-1] for net in found[bit]]
    lines = [" ".join(starts[index:index + 4]) for index in range(0, len(starts), 4)]
    block = ".ic " + "\n+ ".join(lines) + "\n"
    deck, count = INITIAL.subn(lambda match: block, deck)
    if count != 1:
        raise DeckError(f"expected one .ic block in the deck, found {count}")
    if PROBE not in deck:
        raise DeckError(f"the deck does not probe {PROBE}")
    return deck.replace(PROBE, f"xtrim.{found['b0'][0]}")


def main(arguments):
    if len(arguments) not in (3, 4):
        raise SystemExit("usage: python3 -m dhacf.array_deck DECK EXTRACTED OUT [CORNER]")
    deck, extracted, out = (Path(argument) for argument in arguments[:3])
    found = plates(extracted.read_text())
    text = adapt(deck.read_text(), extracted.resolve(), found)
    if len(arguments) == 4:
        text = corner(text, arguments[3])
    out.write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
