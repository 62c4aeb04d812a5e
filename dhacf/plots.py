import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from dhacf import model, trim

CORNERS = ("tt", "slow", "fast", "xff", "xss")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
CORNER_LINE = re.compile(r"^\*\s*(\w+)")
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class PlotError(RuntimeError):
    pass


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such log")
    figures = {}
    for line in path.read_text().splitlines():
        found = FIGURE.match(line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise PlotError(f"{path}: {line.strip()} is not a figure") from None
    if not figures:
        raise PlotError(f"{path}: no figures")
    return figures


def condition(header):
    # signoff's header names the corner on its first line and sets the temperature
    header = Path(header)
    if not header.is_file():
        raise PlotError(f"{header}: no such header")
    text = header.read_text()
    corner = CORNER_LINE.match(text)
    temps = TEMP_LINE.findall(text)
    if not corner or len(temps) != 1:
        raise PlotError(f"{header}: no corner on the first line or not one .temp line")
    try:
        return corner.group(1), float(temps[0])
    except ValueError:
        raise PlotError(f"{header}: .temp {temps[0]} is not a number") from None


def collect(run, bench):
    # every run of one bench under a signoff output folder, by corner and temperature
    results = {}
    for log in sorted(Path(run).glob(f"spec/{bench}/**/command.log")):
        key = condition(log.parent / "header.spice")
        if key in results:
            raise PlotError(f"{bench}: two runs at {key}")
        results[key] = read_figures(log)
    if not results:
        raise PlotError(f"{run}: no runs of {bench}")
    return results


def fit_of(figures):
    try:
        table = (0.0, *(figures[f"array_{code}_ff"] * 1e-15 for code in model.KNOTS[1:]))
        return model.Fit(t0_sense=figures["t0_sense_ns"] * 1e-9,
                         k_sense=figures["k_sense_ps_per_ff"] * 1e3,
                         sense_step=figures["sense_step_ff"] * 1e-15,
                         t0_ref=figures["t0_ref_ns"] * 1e-9,
                         k_ref=figures["k_ref_ps_per_ff"] * 1e3, table=table)
    except KeyError as missing:
        raise PlotError(f"model run has no figure {missing}") from None


def beat_khz(fit, code, electrodes):
    return np.array([1 / fit.period_ref(code) - 1 / fit.period_sense(e) for e in electrodes]) / 1e3


# electrical characteristics from signoff's values.csv

SOURCES = {
    "resolution": "model",
    "model_agreement": "model against the extracted core",
    "logic_bench": "Icarus",
    "logic_reset": "Icarus",
    "flow_slack_slow": "routed counter",
    "flow_slack_fast": "routed counter",
    "flow_violations": "routed counter",
    "counter_power": "routed counter",
    "trip_upper": "schematic ring",
    "trip_lower": "schematic ring",
    "ring_supply_phase_margin": "schematic regulator",
    "ring_reference_phase_margin": "schematic reference",
    "ring_supply_quiescent": "schematic reference and regulator",
    "ring_supply_start": "extracted pair, schematic regulator",
    "ring_supply_ring_start": "extracted pair, schematic regulator",
    "ring_supply_low": "schematic regulator, resistive load",
    "ring_supply_line": "schematic regulator, resistive load",
}


def rows_of(*configurations):
    rows = {}
    for path in configurations:
        path = Path(path)
        if not path.is_file():
            raise PlotError(f"{path}: no such configuration")
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such table")
    values = {}
    with path.open(newline="") as table:
        for line in csv.DictReader(table):
            try:
                name, where, value = line["row"], line["where"], float(line["value"])
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}: unreadable line {line}") from None
            values.setdefault(name, []).append((where, value))
    if not values:
        raise PlotError(f"{path}: no values")
    return values


def limit_text(row):
    if row.get("stretch") and "max" not in row and "min" not in row:
        return "reported"
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def number(value):
    return f"{value:.3g}"


def status(row, figures):
    if "min" not in row and "max" not in row:
        return "reported"
    met = all(row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))
              for value in figures)
    if row.get("stretch"):
        return "met" if met else "missed, stretch"
    return "met" if met else "open"


def corner_of(where):
    # signoff's place of a value: the corner, then any temperature or sample
    return where.split()[0].strip(",")


def where_text(places):
    corners = []
    for where in places:
        corner = corner_of(where)
        if corner not in corners:
            corners.append(corner)
    samples = sum("sample" in where for where in places)
    text = ", ".join(corners)
    return f"{text}, {samples} samples" if samples else text


def characteristics(values, rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - parameter", "     - min", "     - typ", "     - max", "     - unit",
             "     - limit", "     - status", "     - corners", "     - source"]
    for name, row in rows.items():
        if name not in values:
            continue
        figures = [value for _, value in values[name]]
        typical = [value for where, value in values[name] if corner_of(where) == "tt"]
        lines += [f"   * - {row.get('about', name)}", f"     - {number(min(figures))}",
                  f"     - {number(typical[0]) if len(typical) == 1 else ''}",
                  f"     - {number(max(figures))}", f"     - {row.get('unit', '')}",
                  f"     - {limit_text(row)}", f"     - {status(row, figures)}",
                  f"     - {where_text([where for where, _ in values[name]])}",
                  f"     - {SOURCES.get(name, 'extracted core')}"]
    return "\n".join(lines) + "\n"


# figures of the model bench that no row judges
MODEL_FIGURES = {
    "code": ("trim_ref code that the model picks", ""),
    "f_ref_mhz": ("reference frequency at that code, transistors", "MHz"),
    "beat_transistor_khz": ("beat at that code, transistors", "kHz"),
    "beat_model_khz": ("beat at that code, model", "kHz"),
    "sensitivity_khz_per_ff": ("sensitivity at 330 fF, model", "kHz/fF"),
    "k_sense_ps_per_ff": ("sensing period slope k", "ps/fF"),
    "sense_step_ff": ("sensing array step, one code", "fF"),
    "upper_trip_v": ("stage-1 upper trip point", "V"),
    "lower_trip_v": ("stage-1 lower trip point", "V"),
    "upper_flicker_uv_1hz": ("upper trip point flicker at 1 Hz, input-referred, estimate",
                             "uV/sqrt(Hz)"),
    "lower_flicker_uv_1hz": ("lower trip point flicker at 1 Hz, input-referred, estimate",
                             "uV/sqrt(Hz)"),
    "h_sense": ("flicker level h of the sensing ring, S_y = h/f, estimate", ""),
    "h_ref": ("flicker level h of the reference ring, S_y = h/f, estimate", ""),
    "allan_ref_ppm": ("Allan deviation of the reference ring at 1 ms, estimate", "ppm"),
    "jitter_sense_ps": ("white period jitter, sensing ring, estimate", "ps rms"),
    "jitter_ref_ps": ("white period jitter, reference ring, estimate", "ps rms"),
    "phase_noise_ref_dbc_1khz": ("reference phase noise at 1 kHz, estimate", "dBc/Hz"),
    "phase_noise_ref_dbc_1mhz": ("reference phase noise at 1 MHz, estimate", "dBc/Hz"),
    "beat_allan_hz": ("Allan deviation of the beat at 1 ms, estimate", "Hz"),
    "resolution_flicker_af": ("resolution, flicker alone, expected", "aF"),
    "resolution_quantization_af": ("resolution, quantization alone", "aF"),
    "resolution_record_af": ("resolution, one seeded record of 20 gates", "aF"),
    "resolution_af": ("resolution, expected, all three", "aF"),
}


def model_figures(models):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - figure", "     - unit", *[f"     - {corner}" for corner in CORNERS]]
    for name, (about, unit) in MODEL_FIGURES.items():
        cells = []
        for corner in CORNERS:
            value = models.get(corner, {}).get(name)
            cells.append("" if value is None else number(value))
        if all(cell == "" for cell in cells):
            raise PlotError(f"no model run printed {name}")
        lines += [f"   * - {about}", f"     - {unit}", *[f"     - {cell}" for cell in cells]]
    return "\n".join(lines) + "\n"


SHARE = re.compile(r"^(upper|lower)_share_(10hz|1mhz)_(\w+)$")


def contributions(figures):
    # the largest device shares of stage 1's output noise at each trip point
    found = {}
    for name, value in figures.items():
        match = SHARE.match(name)
        if match:
            trip, frequency, device = match.groups()
            found.setdefault((trip, frequency), []).append((value, device.replace("_", ".")))
    places = [(trip, frequency) for trip in ("upper", "lower") for frequency in ("10hz", "1mhz")]
    missing = [place for place in places if place not in found]
    if missing:
        raise PlotError(f"model run gives no device shares at {missing}")
    lines = ["===========  =========  ==============================================",
             "trip point   frequency  largest devices (share of output noise)",
             "===========  =========  =============================================="]
    for trip, frequency in places:
        ranked = sorted(found[(trip, frequency)], reverse=True)
        text = ", ".join(f"{device} {value:.0%}" for value, device in ranked)
        label = "10 Hz" if frequency == "10hz" else "1 MHz"
        lines.append(f"{trip:<11}  {label:<9}  {text}")
    lines.append(lines[0])
    return "\n".join(lines) + "\n"


def ring_noise_of(figures, ring):
    try:
        return model.RingNoise(frequency=figures[f"frequency_{ring}_mhz"] * 1e6,
                               h0=figures[f"h0_{ring}"], h=figures[f"h_{ring}"],
                               jitter=figures[f"jitter_{ring}_ps"] * 1e-12)
    except KeyError as missing:
        raise PlotError(f"model run has no figure {missing}") from None


def resolution_against_gate(figures, gates_s):
    # The flicker and white parts of a count grow with the gate in counts, the
    # quantization stays the same in counts, and a count is worth more
    # attofarads the shorter the gate. Each part in aF, 3 sigma, expected.
    try:
        per_farad = figures["sensitivity_khz_per_ff"] * 1e18
        quantization = figures["count_error_sigma_quantization"]
        period_ratio = figures["f_s_mhz"] / figures["f_ref_mhz"]
        f_ref = figures["f_ref_mhz"] * 1e6
    except KeyError as missing:
        raise PlotError(f"model run has no figure {missing}") from None
    rings = [ring_noise_of(figures, ring) for ring in ("sense", "ref")]
    parts = {"flicker": [], "white": [], "quantization": [], "all": []}
    for gate in gates_s:
        counts_per_farad = per_farad * gate
        cycles = f_ref * gate
        flick = model.count_variance([ring.flicker_part() for ring in rings],
                                     cycles, period_ratio, gate)
        white = model.count_variance([ring.white_part() for ring in rings],
                                     cycles, period_ratio, gate)
        for name, variance in (("flicker", flick), ("white", white),
                               ("quantization", quantization**2),
                               ("all", flick + white + quantization**2)):
            parts[name].append(3 * np.sqrt(variance) / counts_per_farad * 1e18)
    return {name: np.array(values) for name, values in parts.items()}


def array_table(fit):
    # the reference array, against its code 0
    rule = "=============  =================="
    lines = [rule, "trim_ref code  capacitance (fF)", rule]
    lines += [f"{code:<13}  {value * 1e15:.1f}" for code, value in zip(model.KNOTS, fit.table)]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def splice(text, marker, block):
    # the generated block between '.. NAME begin' and '.. NAME end'
    begin, end = f".. {marker} begin\n", f".. {marker} end\n"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise PlotError(f"the datasheet has no single {marker} block")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{block}\n{end}{tail}"


def datasheet(run, sheet, name, configurations):
    sheet = Path(sheet)
    text = sheet.read_text()
    values = read_values(Path(run) / "spec" / "values.csv")
    note = f"Made by ``python3 -m dhacf.plots`` from {name}.\n\n"
    text = splice(text, "characteristics", note + characteristics(values, rows_of(*configurations)))
    models = {corner: figures for (corner, _), figures in collect(run, "model").items()}
    note = f"Made by ``python3 -m dhacf.plots`` from the model runs of {name}.\n\n"
    text = splice(text, "characteristics-model", note + model_figures(models))
    if "tt" not in models:
        raise PlotError("no model run at tt for the array table")
    note = (f"Made by ``python3 -m dhacf.plots`` from the model run at tt of {name}, "
            f"the reference array against code 0.\n\n")
    text = splice(text, "characteristics-array", note + array_table(fit_of(models["tt"])))
    note = (f"Made by ``python3 -m dhacf.plots`` from the noise runs of the model bench at tt of "
            f"{name}, an estimate from .noise.\n\n")
    text = splice(text, "characteristics-noise", note + contributions(models["tt"]))
    sheet.write_text(text)
    return sheet


def plot(run, folder, name):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = {corner: figures for (corner, _), figures in collect(run, "model").items()}
    sense = collect(run, "sense")
    written = []

    def save(figure, axes, title, file):
        axes.set_title(title, fontsize=9)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        path = folder / file
        figure.savefig(path, dpi=110)
        pyplot.close(figure)
        written.append(path)

    # beat against electrode, model at each corner's own trim code
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6))
    electrodes = np.linspace(310e-15, 350e-15, 81)
    for corner in CORNERS:
        if corner in models:
            fit, code = fit_of(models[corner]), int(models[corner]["code"])
            axes.plot(electrodes * 1e15, beat_khz(fit, code, electrodes),
                      label=f"{corner}, code {code}")
    axes.axvline(330, color="grey", lw=0.8, ls=":")
    axes.set_xlabel("electrode (fF)")
    axes.set_ylabel("beat (kHz)")
    save(figure, axes, f"beat against electrode, model fitted on the extracted core\n{name}",
         "beat_vs_electrode.png")

    # sensitivity against temperature, transistors
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        points = sorted((temp, figures["khz_per_ff"]) for (where, temp), figures in sense.items()
                        if where == corner)
        if points:
            temps, values = zip(*points)
            axes.plot(temps, values, marker="o", label=corner)
    axes.axhline(40, color="red", lw=0.8, ls="--", label="limit")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("sensitivity (kHz/fF)")
    save(figure, axes, f"sensitivity, extracted core\n{name}", "sensitivity_vs_temperature.png")

    # beat ratio against reference trim code, model
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6))
    codes = np.arange(trim.CODES)
    for corner in CORNERS:
        if corner in models:
            fit = fit_of(models[corner])
            axes.plot(codes, [fit.ratio(code) for code in codes], label=corner)
    axes.axhline(trim.TARGET, color="grey", lw=0.8, ls=":", label="target 0.04")
    axes.set_xlabel("trim_ref code")
    axes.set_ylabel("beat-to-reference ratio")
    save(figure, axes, f"ratio against trim code, model fitted on the extracted core\n{name}",
         "ratio_vs_code.png")
    if "tt" not in models:
        raise PlotError("no model run at tt for the noise curves")

    # phase noise of both rings at tt, estimate
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6))
    offsets = np.geomspace(100, 10e6, 201)
    for ring, label in (("ref", "reference"), ("sense", "sensing")):
        levels = ring_noise_of(models["tt"], ring)
        axes.semilogx(offsets, [model.phase_noise_dbc(levels, offset) for offset in offsets],
                      label=f"{label} ring, corner {levels.h / levels.h0 / 1e3:.0f} kHz")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    save(figure, axes, f"phase noise at tt, estimate from .noise\n{name}", "phase_noise.png")

    # resolution against gate length at tt, expected value of 20 gates
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6))
    gates = np.geomspace(0.1e-3, 10e-3, 41)
    parts = resolution_against_gate(models["tt"], gates)
    for part, style in (("all", "-"), ("flicker", "--"), ("quantization", ":"), ("white", "-.")):
        axes.loglog(gates * 1e3, parts[part], style, label=part)
    axes.axhline(200, color="red", lw=0.8, ls="--", label="limit at 1 ms")
    axes.set_xlabel("gate (ms)")
    axes.set_ylabel("3-sigma resolution (aF)")
    save(figure, axes, f"resolution at tt, model with noise from .noise\n{name}",
         "resolution_vs_gate.png")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dhacf.plots")
    parser.add_argument("run", help="output folder of signoff run or signoff sim")
    parser.add_argument("folder", help="where the PNG files go")
    parser.add_argument("--name", required=True, help="the run, as the titles name it")
    parser.add_argument("--datasheet", help="datasheet whose generated blocks are renewed")
    arguments = parser.parse_args(argv)
    try:
        for path in plot(arguments.run, arguments.folder, arguments.name):
            print(path)
        if arguments.datasheet:
            print(datasheet(arguments.run, arguments.datasheet, arguments.name,
                            ["signoff/dhacf.limits.toml", "signoff/dhacf.toml"]))
    except (PlotError, model.ModelError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
