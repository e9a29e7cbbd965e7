"""Running ngspice from the benches."""

import os
import re
import select
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE_LEVELS = ROOT / "spice"

FATAL = re.compile(r"(aborted|timestep too small|fatal error|error on line|"
                   r"unknown subckt|"
                   r"could not find|simulation\(s\) aborted|"
                   r"^error|\berror:)", re.IGNORECASE | re.MULTILINE)
TRAN_LINE = re.compile(r"^\.tran\s+(\S+)\s+\S+.*$", re.MULTILINE | re.IGNORECASE)
MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


CONVERGENCE = re.compile(r"(source stepping failed|transient op failed|operating point could not|"
                         r"timestep too small|iteration limit reached)", re.IGNORECASE)


class SimulationError(RuntimeError):
    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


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
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log}", text)
    bad = FATAL.search(text)
    if bad:
        raise SimulationError(f"{name}: ngspice reported '{bad.group(0).strip()}', see {log}", text)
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


def source_stepping_first(text):
    """The deck with gmin stepping skipped, then as written, for run_first_clean."""
    skipped = text.replace("\n.tran", "\n.options gminsteps=0\n.tran", 1)
    if skipped == text:
        raise SimulationError("deck has no .tran line")
    return [("gminsteps=0", skipped), ("default", text)]


def run_with_fallback(deck_text, name, option_sets, folder=None, timeout=3600):
    """Run a deck whose '.option __solver_options__' line takes each option set in turn."""
    if SOLVER not in deck_text:
        raise SimulationError(f"{name}: the deck has no {SOLVER} line")
    decks = [(options, deck_text.replace(SOLVER, options)) for options in option_sets]
    return run_first_clean(decks, name, folder, timeout)


def cut_point(deck_text, options, name, folder=None, timeout=3600):
    """Node voltages of a deck's operating point under options, from a run cut to two time steps.

    The whole .tran line is replaced, because a start time left in place
    would lie past the cut run's stop.
    """
    tran = TRAN_LINE.search(deck_text)
    if not tran:
        raise SimulationError(f"{name}: the deck has no .tran line to cut")
    short = deck_text.replace(tran.group(0), f".tran {tran.group(1)} {2 * float(tran.group(1)):.4e}", 1)
    return operating_point(run(short.replace(SOLVER, options), f"{name}.guide", folder, timeout))


def guided(deck_text, options, guide, name, folder=None, timeout=3600):
    """The deck with options, its operating point guided by that of the same deck under guide.

    A stronger shunt on every node (guide) lets the operating point converge
    where the deck's own options do not. Its node voltages, from a run cut
    to two time steps, become .nodeset lines, from which Newton needs only a
    few iterations.
    """
    voltages = cut_point(deck_text, guide, name, folder, timeout)
    nodesets = "\n".join(f".nodeset v({node})={value:.6g}" for node, value in voltages.items())
    return deck_text.replace(f".option {SOLVER}", f".option {options}\n{nodesets}")


def run_with_retry(deck_text, name, option_sets, folder=None, timeout=3600):
    """Run a deck with the first option set, moving on only after a convergence failure.

    An option set is a string of options, or a pair of options and the
    guide options of guided(). A failed operating point or a time step too
    small tries the next set; any other error is raised at once. Returns
    the log and the 1-based number of the set that ran.
    """
    if SOLVER not in deck_text:
        raise SimulationError(f"{name}: the deck has no {SOLVER} line")
    if not option_sets:
        raise SimulationError(f"{name}: no solver option set to run")
    folder_path = Path(folder) if folder else workdir()
    failures = []
    for number, option_set in enumerate(option_sets, start=1):
        options, guide = (option_set, None) if isinstance(option_set, str) else option_set
        try:
            deck = guided(deck_text, options, guide, name, folder, timeout) if guide else deck_text
            return run(deck.replace(SOLVER, options), name, folder, timeout), number
        except SimulationError as error:
            if not CONVERGENCE.search(error.log):
                raise
            for log in (folder_path / f"{name}.log", folder_path / f"{name}.guide.log"):
                if log.is_file():
                    log.replace(log.with_name(log.name.replace(".log", f".set{number}.log")))
            failures.append(f"[{option_set}] {error}")
    raise SimulationError(f"{name}: no option set converged: " + "; ".join(failures))


def operating_point(text):
    """Node voltages of the 'Initial Transient Solution' table of an ngspice log."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise SimulationError("the log has no initial transient solution") from None
    voltages = {}
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields:
            if voltages:
                break
            continue
        if fields[0] == "Node" or fields[0].startswith("---"):
            continue
        try:
            value = float(fields[1])
        except (IndexError, ValueError):
            raise SimulationError(f"unreadable operating point line '{line.strip()}'") from None
        if not fields[0].endswith("#branch"):
            voltages[fields[0]] = value
    if not voltages:
        raise SimulationError("the initial transient solution is empty")
    return voltages


class Session:
    """An ngspice run held open, paused at breakpoints and resumed from Python.

    The deck's .option line takes options. Every command's output goes to
    the log, and one that reports an ngspice error raises, carrying the log.
    """

    MARK = "@@session@@"

    def __init__(self, deck_text, name, options, folder=None, timeout=600):
        if SOLVER not in deck_text:
            raise SimulationError(f"{name}: the deck has no {SOLVER} line")
        self.folder = Path(folder) if folder else workdir()
        self.name, self.timeout = name, timeout
        (self.folder / f"{name}.sp").write_text(deck_text.replace(SOLVER, options))
        self.log = self.folder / f"{name}.log"
        self.text = ""
        self.started = False
        self.process = subprocess.Popen(["ngspice", "-i", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("set noaskquit")

    def command(self, line):
        """Send one command and return what ngspice printed for it."""
        if self.process.poll() is not None:
            raise SimulationError(f"{self.name}: ngspice has ended", self.text)
        self.process.stdin.write(f"{line}\necho {self.MARK}\n".encode())
        self.process.stdin.flush()
        output = b""
        deadline = time.monotonic() + self.timeout
        while True:
            ready, _, _ = select.select([self.process.stdout], [], [], max(0.0, deadline - time.monotonic()))
            if not ready:
                self.close()
                raise SimulationError(f"{self.name}: no answer to '{line}' in {self.timeout} s", self.text)
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.text += output.decode(errors="replace")
                self.log.write_text(self.text)
                raise SimulationError(f"{self.name}: ngspice ended during '{line}', see {self.log}", self.text)
            output += chunk
            answer = output.decode(errors="replace")
            if any(self.MARK in row and "echo" not in row for row in answer.splitlines()):
                break
        self.text += answer
        self.log.write_text(self.text)
        bad = FATAL.search(answer)
        if bad:
            self.close()
            raise SimulationError(f"{self.name}: ngspice reported '{bad.group(0).strip()}', see {self.log}",
                                  self.text)
        return answer

    def measure(self, line):
        """Run one 'meas' command and return its value."""
        name = line.split()[2]
        return measures(self.command(line), [name])[name]

    def run_to(self, stop_time):
        """Start or resume the deck's transient until just past stop_time."""
        self.command("delete all")
        self.command(f"stop when time > {stop_time:.6e}")
        answer = self.command("resume" if self.started else "run")
        self.started = True
        return answer

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
