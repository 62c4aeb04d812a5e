import re
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


# log lines that mention 'error' but are not errors
HARMLESS = []

# warnings that leave a bench without what it set up
FATAL = [
    re.compile(r"on non-existent node", re.IGNORECASE),
]

INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
PARAM_LINE = re.compile(r"^\s*\.param\s", re.IGNORECASE)


def error_lines(log_text):
    found = []
    for line in log_text.splitlines():
        if any(p.search(line) for p in FATAL):
            found.append(line.strip())
        elif "error" in line.lower() and not any(p.search(line) for p in HARMLESS):
            found.append(line.strip())
    return found


def fill(template, parameters=None, includes=None):
    # A bench deck under benches/ is filled with parameter values and the paths of
    # its includes. Every parameter must already have exactly one default in the
    # deck, so a misspelt name fails instead of being ignored.
    template = Path(template)
    if not template.is_file():
        raise SimulationError(f"{template}: no such deck")
    text = template.read_text()
    if not text.strip() or text.lstrip().startswith((".", "*")):
        raise SimulationError(f"{template}: a deck starts with its title line")
    includes = {name: Path(path) for name, path in (includes or {}).items()}

    def include(found):
        name = found.group(2)
        if name in includes:
            path = includes.pop(name)
        elif "$" in name or Path(name).is_absolute():
            return found.group(0)
        else:
            path = template.parent / name
        if not path.is_file():
            raise SimulationError(f"{template}: include {name} names {path}, which does not exist")
        return f"{found.group(1)}{path.resolve()}"

    text = INCLUDE.sub(include, text)
    if includes:
        raise SimulationError(f"{template}: no .include of {', '.join(sorted(includes))}")

    lines = text.splitlines()
    for name, value in (parameters or {}).items():
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|'[^']*'|[^\s{{}}']+)",
                             re.IGNORECASE)
        hits = [i for i, line in enumerate(lines)
                if PARAM_LINE.match(line) and pattern.search(line)]
        if len(hits) != 1:
            raise SimulationError(
                f"{template}: parameter {name} has {len(hits)} defaults, exactly one expected")
        lines[hits[0]] = pattern.sub(f"{name}={value}", lines[hits[0]], count=1)
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name, outputs=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"

    # stale results
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log.unlink(missing_ok=True)
    deck.write_text(deck_text)

    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
            text=True, errors="replace")
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None

    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    errors = error_lines(text)
    if errors:
        raise SimulationError(f"{deck}: {errors[0]} (see {log})")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{deck}: ngspice wrote no {output}, see {log}")
    return text


def run_bench(template, folder, parameters, includes, outputs=()):
    # one folder a run, so parallel runs of one deck never share their outputs
    template = Path(template)
    deck = fill(template, parameters, includes)
    return run(deck, folder, template.stem, outputs)


def number(value):
    return f"{value:.6g}"
