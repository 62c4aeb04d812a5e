"""Point the trim step deck at an extracted trim_array.

The deck lists the open bottom plates of its two arrays by their schematic
names, which the flat extracted netlist does not keep. Each plate is found
again as the non-vss end of a switch gated by a bit line.

python3 -m dhacf.array_deck benches/trim_step.sp EXTRACTED.spice OUT.sp
"""
import re
import sys
from pathlib import Path

BITS = [f"b{bit}" for bit in range(7)]
WEIGHTS = {f"b{bit}": 2**bit for bit in range(7)}
INCLUDE = re.compile(r"(?m)^\.include\s+\S*trim_array\.spice\s*$")
INITIAL = re.compile(r"(?m)^\.ic .*\n(?:\+.*\n)*")
PROBE = "xtrim.xbit0_0.plate"
LEVEL = 0.17


class DeckError(RuntimeError):
    pass


def plates(netlist):
    """Bit line to the plate nets of its switches, from a flat netlist."""
    found = {bit: [] for bit in BITS}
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
    for bit, nets in found.items():
        if len(nets) != WEIGHTS[bit]:
            raise DeckError(f"{bit} has {len(nets)} switches, expected {WEIGHTS[bit]}")
    return found


def adapt(deck, netlist_path, found):
    """The deck with the extracted array included and its plates started."""
    deck, count = INCLUDE.subn(f".include {netlist_path}", deck)
    if count != 1:
        raise DeckError(f"expected one trim_array include in the deck, found {count}")
    starts = [f"v(xtrim.{net})={LEVEL}" for net in found["b6"]]
    starts += [f"v(xnext.{net})={LEVEL}" for bit in BITS[:6] for net in found[bit]]
    lines = [" ".join(starts[index:index + 4]) for index in range(0, len(starts), 4)]
    block = ".ic " + "\n+ ".join(lines) + "\n"
    deck, count = INITIAL.subn(lambda match: block, deck)
    if count != 1:
        raise DeckError(f"expected one .ic block in the deck, found {count}")
    if PROBE not in deck:
        raise DeckError(f"the deck does not probe {PROBE}")
    return deck.replace(PROBE, f"xtrim.{found['b0'][0]}")


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: python3 -m dhacf.array_deck DECK EXTRACTED OUT")
    deck, extracted, out = (Path(argument) for argument in arguments)
    found = plates(extracted.read_text())
    out.write_text(adapt(deck.read_text(), extracted.resolve(), found))


if __name__ == "__main__":
    main(sys.argv[1:])
