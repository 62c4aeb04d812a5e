"""Wiring capacitance of a net in an extracted netlist, by the net at its other end.

python3 -m dhacf.wiring NETLIST NET [NET ...]
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3, "n": 1e6}
VALUE = re.compile(r"^([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]?)[fF]?$")


class WiringError(RuntimeError):
    pass


def femtofarads(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise WiringError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def wiring(netlist, net):
    """Femtofarads from net to each other net, over the netlist's C elements."""
    found = defaultdict(float)
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise WiringError(f"short capacitor line: {line.strip()}")
        first, second, value = fields[1], fields[2], fields[3]
        if net in (first, second):
            found[second if first == net else first] += femtofarads(value)
    if not found:
        raise WiringError(f"no wiring capacitance on {net}")
    return dict(found)


def report(netlist, net):
    found = wiring(netlist, net)
    plates = sum(value for other, value in found.items() if other.startswith("net_") or other.endswith("plate"))
    named = {other: value for other, value in found.items()
             if not (other.startswith("net_") or other.endswith("plate"))}
    lines = [f"{net}_wiring_fF = {sum(found.values()):.2f}",
             f"{net}_to_unnamed_nets_fF = {plates:.2f}"]
    for other, value in sorted(named.items(), key=lambda item: -item[1])[:5]:
        lines.append(f"{net}_to_{other}_fF = {value:.2f}")
    return lines


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: python3 -m dhacf.wiring NETLIST NET [NET ...]")
    text = Path(arguments[0]).read_text()
    for net in arguments[1:]:
        print("\n".join(report(text, net)))


if __name__ == "__main__":
    main(sys.argv[1:])
