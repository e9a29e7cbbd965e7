"""Running ngspice from the benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE_LEVELS = ROOT / "spice"

FATAL = re.compile(r"(aborted|timestep too small|fatal error|error on line|"
                   r"unknown subckt|"
                   r"could not find|simulation\(s\) aborted|"
                   r"^error|\berror:)", re.IGNORECASE | re.MULTILINE)
MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def corner_header():
    """Model, temperature and corner parameters from the sign-off environment."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        raise SimulationError("SIGNOFF_HEADER is not set or names no file")
    return Path(header).read_text()


def cell_netlist():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise SimulationError("SIGNOFF_NETLIST is not set or names no file")
    return Path(netlist).read_text()


def level(name):
    path = SPICE_LEVELS / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"no SPICE level {path}")
    return path.read_text()


def workdir():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/bench")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck_text, name, folder=None, timeout=3600):
    """Run one deck in batch mode; return its log, failing on any ngspice error."""
    folder = Path(folder) if folder else workdir()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from expired
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log}")
    bad = FATAL.search(text)
    if bad:
        raise SimulationError(f"{name}: ngspice reported '{bad.group(0).strip()}', see {log}")
    return text


def measures(text, names):
    """Values of the named .meas/print results; a missing or failed one raises."""
    found = {}
    for key, value in MEASURE.findall(text):
        found[key.lower()] = float(value)
    for line in text.splitlines():
        if "failed!" in line.lower() or "out of interval" in line.lower():
            for key in names:
                if re.search(rf"\b{key}\b", line, re.IGNORECASE):
                    raise SimulationError(f"measure {key} failed: {line.strip()}")
    missing = [key for key in names if key.lower() not in found]
    if missing:
        raise SimulationError(f"measures missing from the log: {', '.join(missing)}")
    return {key: found[key.lower()] for key in names}


def read_raw_ascii(path):
    """Vectors of an ngspice ASCII raw file (set filetype=ascii; write FILE v(a) ...)."""
    text = Path(path).read_text()
    lines = text.splitlines()
    names = []
    count = None
    points = None
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        if line.startswith("Variables:"):
            for offset in range(count):
                names.append(lines[index + 1 + offset].split()[1])
            index += count
        if line.startswith("Values:"):
            index += 1
            break
        index += 1
    if not names or points is None:
        raise SimulationError(f"{path}: no variables or no point count in the raw file")
    values = [[] for _ in names]
    tokens = " ".join(lines[index:]).split()
    step = count + 1
    # a cut between two points leaves whole points, and one inside a number leaves no newline
    if len(tokens) != points * step or not text.endswith("\n"):
        raise SimulationError(f"{path}: raw file is cut short")
    for start in range(0, len(tokens), step):
        for column in range(count):
            values[column].append(float(tokens[start + 1 + column].split(",")[0]))
    return dict(zip(names, values))


SOLVER = "__solver_options__"


def run_first_clean(decks, name, folder=None, timeout=3600):
    """Run alternative decks in turn and return the log of the first that runs clean.

    decks holds (label, text) pairs, for example one deck a set of solver
    options; the deck that ran stays in the folder. If every one fails, so
    does this, with each failure in the message.
    """
    failures = []
    for label, text in decks:
        try:
            return run(text, name, folder, timeout)
        except SimulationError as error:
            failures.append(f"[{label}] {error}")
    if not failures:
        raise SimulationError(f"{name}: no deck to run")
    raise SimulationError(f"{name}: every alternative failed: " + "; ".join(failures))


def run_with_fallback(deck_text, name, option_sets, folder=None, timeout=3600):
    """Run a deck whose '.option __solver_options__' line takes each option set in turn."""
    if SOLVER not in deck_text:
        raise SimulationError(f"{name}: the deck has no {SOLVER} line")
    decks = [(options, deck_text.replace(SOLVER, options)) for options in option_sets]
    return run_first_clean(decks, name, folder, timeout)
