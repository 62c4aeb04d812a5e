import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from dhacf import cost

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "dhacf_counter"
CORES = 2

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

# the workload's beats in its recorded gate: 2.2 MHz for 1 ms
WORKLOAD_BEATS = 2200

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# report parsers

def count_drc_violations(text):
    # an empty report is a clean route
    count = 0
    inside = False
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:") and not inside:
            count += 1
            inside = True
        elif inside and stripped.startswith(("srcs:", "comment:")):
            continue
        elif inside and re.fullmatch(r"bbox = \(.+\) - \(.+\) on Layer \S+", stripped):
            inside = False
        else:
            raise FlowError(f"DRC report line {number} is not understood: {stripped}")
    if inside:
        raise FlowError("DRC report ends inside an entry")
    return count


def count_unrouted_nets(text):
    names = []
    total = None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        named = re.fullmatch(r"unrouted (\S+)", stripped)
        summed = re.fullmatch(r"unrouted nets = (\d+)", stripped)
        if summed and total is None:
            total = int(summed.group(1))
        elif named and total is None:
            names.append(named.group(1))
        else:
            raise FlowError(f"unrouted-net report line {number} is not understood: {stripped}")
    if total is None:
        raise FlowError("unrouted-net report has no total")
    if total != len(names):
        raise FlowError(f"unrouted-net report lists {len(names)} nets but totals {total}")
    return total


def worst_slacks(text):
    if "timing done" not in text:
        raise FlowError("timing log stops before its end")
    for line in text.splitlines():
        if line.startswith("Error") or re.match(r"Warning: There (is|are) \d+", line):
            raise FlowError(f"timing log: {line.strip()}")
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"timing log has {len(found)} lines of worst {kind} slack")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"worst {kind} slack is not a number: {found[0]}")
        slacks[kind] = float(found[0])
    return slacks["max"], slacks["min"]


def worst_of(setup, hold):
    return min(setup, hold)


def workload_count(text):
    found = re.findall(r"^count = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"workload log has {len(found)} count lines")
    return int(found[0])


def check_annotation(text):
    # a pin left to vectorless propagation would hide a broken workload
    found = {}
    for origin in ("vcd", "unannotated"):
        lines = re.findall(rf"^{origin}\s+(\d+)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"power log has {len(lines)} lines of {origin} pins")
        found[origin] = int(lines[0])
    if found["vcd"] == 0:
        raise FlowError("no pin took its activity from the workload")
    if found["unannotated"]:
        raise FlowError(f"{found['unannotated']} pins have no activity from the workload")
    return found["vcd"]


def total_power_mw(text):
    if "power done" not in text:
        raise FlowError("power log stops before its end")
    rows = re.findall(r"^Total\s+(.*)$", text, re.MULTILINE)
    if len(rows) != 1:
        raise FlowError(f"power log has {len(rows)} Total rows")
    fields = rows[0].split()
    if len(fields) != 5 or not all(re.fullmatch(NUMBER, field) for field in fields[:4]) \
            or fields[4] != "100.0%":
        raise FlowError(f"Total row is not understood: {rows[0]}")
    internal, switching, leakage, total = (float(field) for field in fields[:4])
    if abs(internal + switching + leakage - total) > 0.01 * abs(total):
        raise FlowError(f"Total row does not add up: {rows[0]}")
    return total * 1e3


def cell_count(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics are not JSON: {error}") from None
    value = metrics.get("finish__design__instance__count__stdcell") \
        if isinstance(metrics, dict) else None
    if not isinstance(value, int) or value <= 0:
        raise FlowError(f"final metrics give no standard-cell count: {value!r}")
    return value


# steps

def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def run(command, log, cwd, env=None, what=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{what or command[0]} failed (exit {result.returncode}), see {log}\n{tail}")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on PATH")
    return path


def run_flow(folder, flow_home):
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    command = [tool("make"), "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    # The flow's steps must run in order, so a calling make's job slots are not
    # handed on to it.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    run(command, folder / "flow.log", cwd=folder, env=env, what="the flow")
    tail = Path(PLATFORM) / DESIGN / "base"
    return work / "results" / tail, work / "reports" / tail, work / "logs" / tail


def time_corner(folder, platform, results, corner):
    env = dict(os.environ,
               CORNER_LIBERTY=str(platform / "lib" / LIBERTY[corner]),
               ROUTED_NETLIST=str(results / "6_final.v"),
               ROUTED_SPEF=str(results / "6_final.spef"),
               COUNTER_SDC=str(FLOW / "constraint.sdc"))
    log = folder / f"timing_{corner}.log"
    run([tool("sta"), "-no_splash", "-exit", str(FLOW / "corner_timing.tcl")], log,
        cwd=folder, env=env, what=f"timing at {corner}")
    return worst_slacks(read(log))


def measure_power(folder, platform, results):
    workload = folder / "workload"
    shutil.rmtree(workload, ignore_errors=True)
    workload.mkdir()
    run([tool("iverilog"), "-g2012", "-o", "workload.vvp",
         "-l", str(platform / "verilog" / "sg13g2_stdcell.v"),
         str(FLOW / "power_workload.sv"), str(results / "6_final.v")],
        workload / "compile.log", cwd=workload, what="workload compile")
    run([tool("vvp"), "-n", "workload.vvp"], workload / "run.log", cwd=workload,
        what="workload run")
    beats = workload_count(read(workload / "run.log"))
    if abs(beats - WORKLOAD_BEATS) > 1:
        raise FlowError(f"routed netlist counted {beats} beats in the workload, "
                        f"expected {WORKLOAD_BEATS}")
    vcd = workload / "workload.vcd"
    if not vcd.is_file():
        raise FlowError(f"{vcd} is missing")

    env = dict(os.environ,
               TYPICAL_LIBERTY=str(platform / "lib" / LIBERTY["typical"]),
               ROUTED_NETLIST=str(results / "6_final.v"),
               ROUTED_SPEF=str(results / "6_final.spef"),
               WORKLOAD_VCD=str(vcd))
    log = folder / "power.log"
    run([tool("sta"), "-no_splash", "-exit", str(FLOW / "power.tcl")], log, cwd=folder,
        env=env, what="power")
    text = read(log)
    check_annotation(text)
    return total_power_mw(text)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    try:
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold the flow")
        platform = Path(flow_home) / "platforms" / PLATFORM
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
        folder.mkdir(parents=True, exist_ok=True)

        results, reports, logs = run_flow(folder, Path(flow_home))
        violations = count_drc_violations(read(reports / "5_route_drc.rpt")) \
            + count_unrouted_nets(read(reports / "5_route_unrouted.rpt"))
        cells = cell_count(read(logs / "6_report.json"))

        figures = {}
        for corner in ("slow", "fast"):
            setup, hold = time_corner(folder, platform, results, corner)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
            figures[f"worst_slack_{corner}_ns"] = worst_of(setup, hold)
        figures["violations"] = violations
        figures["power_mw"] = measure_power(folder, platform, results)
        figures["cells"] = cells
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {cost.cpu_minutes():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
