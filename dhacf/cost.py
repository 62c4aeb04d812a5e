"""CPU time of a signoff run, by bench and corner, from the figure each bench prints.

python3 -m dhacf.cost RUN_FOLDER
"""
import re
import resource
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^cpu_minutes = (\S+)\s*$", re.MULTILINE)


class CostError(RuntimeError):
    pass


def cpu_minutes():
    # this process and every process that it waited for
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def minutes(log):
    found = FIGURE.findall(Path(log).read_text())
    if len(found) != 1:
        raise CostError(f"{log}: {len(found)} cpu_minutes lines, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise CostError(f"{log}: cpu_minutes = {found[0]} is not a number") from None
    if not value >= 0:
        raise CostError(f"{log}: cpu_minutes = {found[0]}")
    return value


def collect(run):
    # spec/BENCH/CONDITION/command.log, where CONDITION is the corner, then any
    # sample or swept value; a fault's copy keeps the same tree under its own folder
    run = Path(run)
    if not run.is_dir():
        raise CostError(f"{run} is not a folder")
    table = defaultdict(lambda: [0.0, 0])
    for log in sorted(run.rglob("command.log")):
        parts = log.relative_to(run).parts
        if len(parts) < 4 or parts[-4] != "spec":
            continue
        scope = "/".join(parts[:-4])
        bench, condition = parts[-3], parts[-2]
        entry = table[(scope, bench, condition.split("_")[0])]
        entry[0] += minutes(log)
        entry[1] += 1
    if not table:
        raise CostError(f"{run} holds no bench output")
    return dict(table)


def report(table):
    corners = sorted({corner for _, _, corner in table},
                     key=lambda corner: (corner != "tt", corner))
    lines = ["| bench | " + " | ".join(corners) + " | total |",
             "|---" * (len(corners) + 2) + "|"]
    for scope, bench in sorted({(scope, bench) for scope, bench, _ in table}):
        name = f"{bench} ({scope})" if scope else bench
        cells, total = [], 0.0
        for corner in corners:
            value, runs = table.get((scope, bench, corner), (None, 0))
            if value is None:
                cells.append("")
                continue
            total += value
            cells.append(f"{value:.1f}" + (f" ({runs} runs)" if runs > 1 else ""))
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {total:.1f} |")
    lines.append(f"| all | " + " | ".join("" for _ in corners)
                 + f" | {sum(value for value, _ in table.values()):.1f} |")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m dhacf.cost RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        lines = report(collect(argv[0]))
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
