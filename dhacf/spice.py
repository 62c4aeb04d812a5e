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


def error_lines(log_text):
    found = []
    for line in log_text.splitlines():
        if any(p.search(line) for p in FATAL):
            found.append(line.strip())
        elif "error" in line.lower() and not any(p.search(line) for p in HARMLESS):
            found.append(line.strip())
    return found


def run(deck_text, folder, name, timeout_s, outputs=()):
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
            text=True, errors="replace", timeout=timeout_s)
    except subprocess.TimeoutExpired as timeout:
        text = _text(timeout.stdout) + _text(timeout.stderr)
        log.write_text(text + f"\nngspice stopped after the {timeout_s} s guard\n")
        raise SimulationError(f"{deck}: ngspice ran past {timeout_s} s, see {log}") from None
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


def _text(data):
    if data is None:
        return ""
    if isinstance(data, bytes):
        return data.decode(errors="replace")
    return data
