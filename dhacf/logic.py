import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from dhacf import cost

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
CELL = "sg13g2_lgcp_1"
PRIMITIVE = "ihp_latch"
DESIGN = ["model/dhacf_model.sv", "model/dhacf_flicker.sv", "rtl/dhacf_counter.sv",
          "rtl/dhacf_clock_gate.sv"]

# bench, its top module and the summary fields that it prints, in order
BENCHES = {
    "bench": ("rtl/dhacf_counter_tb.sv", "dhacf_counter_tb", ("cases", "counts", "failures")),
    "reset": ("rtl/dhacf_counter_reset_tb.sv", "dhacf_counter_reset_tb",
              ("samples", "pulses", "unknown_outputs")),
}


class LogicError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "logic"


def kit_folder():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicError("PDK_ROOT is not set")
    folder = Path(pdk) / KIT_VERILOG
    if not folder.is_dir():
        raise LogicError(f"{folder} does not exist")
    return folder


# kit cell and primitive, cut out of the kit's files

def license_header(text):
    lines = []
    for line in text.splitlines():
        if not line.startswith("//"):
            break
        lines.append(line)
    return "\n".join(lines) + "\n" if lines else ""


def cut_cell(text, name):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines)
             if re.match(rf"\s*module\s+{re.escape(name)}\b", line)]
    if len(found) != 1:
        raise LogicError(f"module {name} appears {len(found)} times in the cell file")
    start = found[0]
    while start > 0 and not lines[start].startswith("`timescale"):
        start -= 1
    if not lines[start].startswith("`timescale"):
        raise LogicError(f"no `timescale ahead of module {name}")
    end = found[0]
    while end < len(lines) and not lines[end].startswith("`endcelldefine"):
        if end > found[0] and re.match(r"\s*module\s", lines[end]):
            break
        end += 1
    if end == len(lines) or not lines[end].startswith("`endcelldefine"):
        raise LogicError(f"module {name} has no `endcelldefine")
    return license_header(text) + "\n".join(lines[start:end + 1]) + "\n"


def cut_primitive(text, name):
    found = re.search(rf"^primitive\s+{re.escape(name)}\b.*?^endprimitive\b", text,
                      re.MULTILINE | re.DOTALL)
    if not found:
        raise LogicError(f"primitive {name} is not in the primitive file")
    return license_header(text) + found.group(0) + "\n"


def copy_kit(folder):
    kit = kit_folder()
    cells = kit / "sg13g2_stdcell.v"
    primitives = kit / "sg13g2_udp.v"
    for path in (cells, primitives):
        if not path.is_file():
            raise LogicError(f"{path} does not exist")
    cell = folder / f"{CELL}.v"
    primitive = folder / f"{PRIMITIVE}.v"
    cell.write_text(cut_cell(cells.read_text(), CELL))
    primitive.write_text(cut_primitive(primitives.read_text(), PRIMITIVE))
    return [cell, primitive]


# log summaries

def summary(text, fields):
    lines = [line for line in text.splitlines() if line.startswith("summary:")]
    if not lines:
        raise LogicError("no summary line")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} summary lines")
    pattern = "summary: " + " ".join(f"{field}=(\\d+)" for field in fields)
    found = re.fullmatch(pattern, lines[0].strip())
    if not found:
        raise LogicError(f"garbled summary line: {lines[0].strip()!r}")
    return dict(zip(fields, map(int, found.groups())))


def bench_failures(text):
    figures = summary(text, BENCHES["bench"][2])
    if figures["cases"] == 0 or figures["counts"] == 0:
        raise LogicError("the bench checked no count")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != figures["failures"]:
        raise LogicError(f"summary gives {figures['failures']} failures, the log lists {listed}")
    return figures["failures"]


def reset_unknowns(text):
    figures = summary(text, BENCHES["reset"][2])
    if figures["samples"] == 0:
        raise LogicError("the reset test took no sample")
    if figures["pulses"] == 0:
        raise LogicError("the counter gave no count after reset")
    return figures["unknown_outputs"]


# compile and run

def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} is not on PATH")
    return path


def run(command, log, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def build(name, folder, kit_files):
    bench, top, _ = BENCHES[name]
    sources = [str(path) for path in kit_files]
    sources += [str(ROOT / path) for path in DESIGN + [bench]]
    for path in sources:
        if not Path(path).is_file():
            raise LogicError(f"{path} does not exist")
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run([tool("iverilog"), "-g2012", "-s", top, "-o", str(image)] + sources,
        folder / f"{name}.compile.log", folder)
    return image


def simulate(name, image, folder):
    return run([tool("vvp"), "-n", str(image)], folder / f"{name}.log", folder)


def main():
    folder = run_folder()
    try:
        tool("iverilog")
        tool("vvp")
        folder.mkdir(parents=True, exist_ok=True)
        kit_files = copy_kit(folder)
        images = {name: build(name, folder, kit_files) for name in BENCHES}
        failures = bench_failures(simulate("bench", images["bench"], folder))
        unknowns = reset_unknowns(simulate("reset", images["reset"], folder))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    print(f"cpu_minutes = {cost.cpu_minutes():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
