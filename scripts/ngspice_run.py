"""Running ngspice and reading its raw files"""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

LOG_ERRORS = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|unable to find definition|could not find|"
    r"is not a valid .* line|undefined parameter|unable to open|too (few|many) parameters|"
    r"gmin stepping failed and source stepping failed|nodeset on non-existent node|"
    r"transient op failed|operating point could not be simulated",
    re.IGNORECASE | re.MULTILINE,
)

# A start that the self-heating limiter stalls, which another step may clear
TRANSIENT_START_FAILED = re.compile(r"transient op failed", re.IGNORECASE)

# An operating point must start from its transient, never from Newton
OTHER_START = re.compile(r"starting (dynamic |true )?gmin stepping|starting source stepping", re.IGNORECASE)

# Steps of the start-up transient that gives an operating point. The npn13G2
# self-heating limiter gets NaN now and then at one step and not at its
# neighbours, so a failed start is taken again at the next step.
START_STEPS = (1e-6, 1.1e-6, 0.9e-6, 1.2e-6, 0.8e-6, 1.3e-6, 0.7e-6)
START_TIME = 3e-3

# The configurations solve with KLU, which factors the regulator's matrix
# about thirty times faster than the default solver, and which stops a start
# it cannot take at its first steps, within a second or two. So every step is
# tried on KLU first, then on the default solver ('sparse'), and last with
# first-order integration as well.
START_OPTIONS = (None, "sparse")
LAST_START = "sparse maxord=1"


def start_tries(steps=START_STEPS):
    """(step, options) of every start in the order tried."""
    steps = list(steps)
    return [(step, options) for options in START_OPTIONS for step in steps] + [(steps[0], LAST_START)]


# A transient that stops with a time step too small, most often in the
# npn13G2 self-heating limiter or on a singular KLU matrix, is taken again
# with first-order integration, then on the default solver
TRANSIENT_STALL = re.compile(r"timestep too small", re.IGNORECASE)
TRANSIENT_OPTIONS = (None, "maxord=1", "sparse")


def retaken(tries, attempt, log_path, stalled, what):
    """attempt(each) for each of tries until one returns; only a failure whose log matches stalled is taken again.

    The log of every stalled try is kept beside the next one as NAME.stalledN.log.
    """
    log_path = Path(log_path)
    for index, each in enumerate(tries):
        try:
            return attempt(each)
        except SimulationError as error:
            text = log_path.read_text(errors="replace") if log_path.is_file() else ""
            if not stalled.search(text):
                raise
            log_path.rename(log_path.with_suffix(f".stalled{index + 1}.log"))
            if index == len(tries) - 1:
                raise SimulationError(f"{what} stalled every way it was tried, last: {error}") from None
            print(f"{what}: stalled ({error}); taking it again", flush=True)
    raise SimulationError(f"{what}: nothing to try")


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"environment lacks {', '.join(missing)}")
    header, netlist, folder = (Path(os.environ[name]).resolve() for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def check_log(text, what, errors=LOG_ERRORS):
    match = errors.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())].strip()
        raise SimulationError(f"{what} failed: {line}")


def run_deck(deck_path, what, timeout=None):
    """Run one deck in batch mode beside it; return its log, or raise on any error."""
    deck_path = Path(deck_path)
    log_path = deck_path.with_suffix(".log")
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError(f"{what} failed: ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{what} failed: no result within {timeout} s") from None
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{what} failed: ngspice exit {result.returncode}, see {log_path}")
    check_log(text, what)
    return text


def read_raw(path):
    """Vectors of an ngspice raw file, binary or ASCII, real or complex, by lower-case name.

    Only the first plot is read.
    """
    path = Path(path)
    data = path.read_bytes()
    names = []
    points = count = None
    complex_data = False
    offset = 0
    line = ""
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise SimulationError(f"{path}: no data section")
        line = data[offset:end].decode("ascii", "replace").strip()
        offset = end + 1
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:"):
            complex_data = "complex" in line
        elif line == "Variables:":
            if count is None:
                raise SimulationError(f"{path}: variables before their count")
            for index in range(count):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("ascii", "replace").split()
                offset = end + 1
                if len(fields) < 3 or fields[0] != str(index):
                    raise SimulationError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
        elif line in ("Binary:", "Values:"):
            break
    if not names or points is None or not points:
        raise SimulationError(f"{path}: header lacks variables or points")

    # Read the data block
    width = 2 if complex_data else 1
    needed = points * count * width
    if line == "Binary:":
        values = np.frombuffer(data, dtype="<f8", count=min(needed, (len(data) - offset) // 8), offset=offset)
    else:
        tokens = data[offset:].decode("ascii", "replace").split()
        numbers = []
        try:
            for position in range(points):
                chunk = tokens[position * (count + 1):(position + 1) * (count + 1)]
                if len(chunk) < count + 1 or chunk[0] != str(position):
                    break
                for token in chunk[1:]:
                    numbers += [float(part) for part in token.split(",")] if complex_data else [float(token)]
        except ValueError as error:
            raise SimulationError(f"{path}: garbled value ({error})") from None
        values = np.array(numbers)
    if values.size != needed:
        raise SimulationError(f"{path}: {values.size} values, {needed} expected")
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: holds a value that is not finite")
    table = values.reshape(points, count, width)
    table = table[:, :, 0] + 1j * table[:, :, 1] if complex_data else table[:, :, 0]
    return {name: table[:, index] for index, name in enumerate(names)}


def vector(vectors, name):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise SimulationError(f"raw file lacks {name}") from None


class Simulator:
    """Writes decks around the signoff header and netlist, runs them, reads their raw files."""

    def __init__(self, header, netlist, folder, top_level=None):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        self.top_level = Path(top_level) if top_level else None

    def deck(self, title, body):
        includes = [f".include {self.header}", f".include {self.netlist}"]
        if self.top_level:
            includes.append(f".include {self.top_level}")
        return "\n".join([f"* {title}", *includes, "", body.strip("\n"), ".end", ""])

    def run(self, name, title, body, raw=None):
        """Run a deck named name.sp; return its log and the vectors of name.raw when raw is set.

        The body writes the raw file itself ('write {raw}'), where raw is the name given.
        """
        deck_path = self.folder / f"{name}.sp"
        raw_path = self.folder / raw if raw else None
        if raw_path:
            raw_path.unlink(missing_ok=True)
        deck_path.write_text(self.deck(title, body))
        print(f"ngspice: {name}", flush=True)
        log = run_deck(deck_path, title)
        if raw_path is None:
            return log, {}
        if not raw_path.is_file():
            raise SimulationError(f"{title} wrote no {raw_path.name}")
        return log, read_raw(raw_path)

    def run_transient(self, name, title, body, raw=None):
        """Run a transient deck, retaken with other options when it stalls."""
        def attempt(options):
            return self.run(name, title, f".options {options}\n{body}" if options else body, raw)

        return retaken(TRANSIENT_OPTIONS, attempt, self.folder / f"{name}.log", TRANSIENT_STALL, title)

    def run_started(self, name, title, body, raw=None, start_time=START_TIME):
        """Run a deck whose control block holds '{start}' for its optran line, retaking a stalled start."""
        def attempt(step_options):
            step, options = step_options
            text = body.replace("{start}", f"optran 0 0 0 {step:g} {start_time:g} 0")
            print(f"ngspice: {title} started at {step * 1e6:g} us steps, options {options or 'as given'}", flush=True)
            log, vectors = self.run(name, title, f".options {options}\n{text}" if options else text, raw)
            check_log(log, title, OTHER_START)
            return log, vectors

        return retaken(start_tries(), attempt, self.folder / f"{name}.log", TRANSIENT_START_FAILED, title)
