import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

BENCH = "supply"
FIGURE = "ratio_shift_pct"
CORNERS = ("slow", "fast")
SAMPLES = 20

# signoff names a sample's folder after its corner and its seed, slow_sample_20003
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


class SpreadError(RuntimeError):
    pass


def read_figure(log, name=FIGURE):
    log = Path(log)
    if not log.is_file():
        raise SpreadError(f"{log}: no such log")
    found = re.findall(rf"^{name} = (\S+)\s*$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SpreadError(f"{log}: {len(found)} values of {name}, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise SpreadError(f"{log}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise SpreadError(f"{log}: {name} = {found[0]}")
    return value


def collect(run, corners=CORNERS, bench=BENCH, name=FIGURE):
    # corner -> sample folder -> figure, from spec/BENCH/CORNER_sample_SEED/command.log
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise SpreadError(f"{folder}: no such folder")
    samples = {corner: {} for corner in corners}
    for sample in sorted(folder.iterdir()):
        found = SAMPLE_FOLDER.match(sample.name)
        if not sample.is_dir() or not found:
            continue
        corner = found.group(1)
        if corner not in samples:
            raise SpreadError(f"{sample}: a sample of corner {corner}, which was not asked for")
        samples[corner][sample.name] = read_figure(sample / "command.log", name)
    return samples


def statistics(figures, expected=SAMPLES):
    # count, mean, sample sigma, worst sample and mean + 3 sigma of one corner
    if len(figures) != expected:
        raise SpreadError(f"{len(figures)} samples, {expected} expected")
    values = np.array(list(figures.values()), dtype=float)
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    worst = max(figures, key=figures.get)
    return dict(count=len(values), mean=mean, sigma=sigma, worst=worst,
                worst_value=figures[worst], limit=mean + 3 * sigma)


def table(samples, expected=SAMPLES, name=FIGURE):
    rows = []
    for corner, figures in samples.items():
        try:
            rows.append((corner, statistics(figures, expected)))
        except SpreadError as error:
            raise SpreadError(f"{corner}: {error}") from None
    width = max(len("worst sample"), *(len(found["worst"]) for _, found in rows))
    lines = [f"{name} over mismatch samples",
             f"{'corner':<8}{'samples':>8}{'mean':>10}{'sigma':>10}  {'worst sample':<{width}}"
             f"{'worst':>10}{'mean+3sigma':>13}"]
    for corner, found in rows:
        lines.append(f"{corner:<8}{found['count']:>8}{found['mean']:>10.3f}{found['sigma']:>10.3f}"
                     f"  {found['worst']:<{width}}{found['worst_value']:>10.3f}"
                     f"{found['limit']:>13.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dhacf.spread")
    parser.add_argument("run", help="output folder of signoff sim")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners whose samples are read, with commas between them")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples expected a corner")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples must be 2 or more for a sigma")
    corners = [corner for corner in arguments.corners.split(",") if corner]
    if not corners:
        parser.error("--corners names no corner")
    try:
        lines = table(collect(arguments.run, corners), arguments.samples)
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
