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
# about thirty times faster than the default solver. A start on KLU either
# fails at its first steps within a second or two, or, at steps near 1 us,
# can crawl for many minutes, so KLU takes the short steps and the default
# solver ('sparse') the longer ones, last with first-order integration too.
KLU_STEPS = (2e-7, 1e-7, 1.5e-7, 2.5e-7)
LAST_START = "sparse maxord=1"


def start_tries(steps=START_STEPS):
    """(step, options) of every start in the order tried."""
    steps = list(steps)
    return [(step, None) for step in KLU_STEPS] + [(step, "sparse") for step in steps] + [(steps[0], LAST_START)]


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


# The settled start: a transient from zero with the rail ramped over 10 us,
# on KLU, then the operating point by Newton from every node of its last
# point. The transient takes seconds where a start by optran takes a minute,
# and Newton lands on the true DC point rather than where the slow lag
# network has got to by the end. Newton runs on the default solver, since
# KLU cannot take nodesets.
SUPPLY_LINE = re.compile(r"(?mi)^(vsupply\s+supply\s+0\s+)(?:dc\s+)?(\S+).*$")
LATER_CHANGE = re.compile(r"(?mi)^\s*(option\s+temp|alterparam|reset)\b")
SETTLE_RAMP = 10e-6
SETTLE_STEP = 0.5e-6
SETTLE_LARGEST = 10e-6
SETTLE_WINDOW = 10e-6
# Newton alone, with no gmin or source stepping and no transient start after
# it: a zero step and stop leave the transient start out, so a failed Newton
# ends the deck at once. A 1 ns transient start here once ran for 30 minutes
# on a NaN from the npn13G2 self-heating limiter.
NEWTON_START = "optran 1 0 0 0 0 0"
NOT_NEWTON = re.compile(r"transient op started|starting (dynamic |true )?gmin stepping|starting source stepping",
                        re.IGNORECASE)
# Largest move of vout from the transient's last point to the operating point
SETTLED_VOUT = 5e-3


def settling_deck(deck, start, stop, raw_name):
    """The started deck as a transient from zero that writes its last 10 us to raw_name.

    start is the text of the deck's start line. None where the deck has no single rail
    source vsupply, or changes its temperature or parameters after the start.
    """
    if len(SUPPLY_LINE.findall(deck)) != 1 or deck.count(start) != 1:
        return None
    head, tail = deck.split(start)
    control = head.rfind(".control")
    if control < 0 or LATER_CHANGE.search(tail):
        return None
    netlist = SUPPLY_LINE.sub(lambda match: f"{match[1]}pwl(0 0 {SETTLE_RAMP:g} {match[2]})", head[:control])
    # The control lines before the start, but for saves, which would leave nodes out
    before = [line for line in head[control:].splitlines() if not line.strip().lower().startswith("save")]
    return (netlist + "\n".join(before) + f"\ntran {SETTLE_STEP:g} {stop:g} {stop - SETTLE_WINDOW:g} "
            f"{SETTLE_LARGEST:g}\nwrite {raw_name}\n.endc\n.end\n")


def nodesets(vectors):
    """.nodeset lines for every circuit node at the last point; the models' inner nodes are left out."""
    lines = [f".nodeset {name}={values[-1].real:.12g}" for name, values in vectors.items()
             if name.startswith("v(") and "#" not in name]
    if not lines:
        raise SimulationError("the settling transient wrote no node voltage")
    return "\n".join(lines) + "\n"


# The first analysis after the start, and where its operating point is read:
# an op leaves it in the current plot; an ac or noise writes it to the plot
# op1 only with keepopinfo, which lets a deck skip the op and its second start
FIRST_ANALYSIS = re.compile(r"^\s*(op|ac|dc|tran|noise|tf|pz|sens|disto)\b", re.IGNORECASE)
KEEPOPINFO = re.compile(r"(?mi)^\s*\.?options?\b.*\bkeepopinfo\b")


def level_check(head, lines):
    """Index of the first analysis among the lines after the start, and the vector of vout that it leaves."""
    for index, line in enumerate(lines):
        match = FIRST_ANALYSIS.match(line)
        if not match:
            continue
        analysis = match[1].lower()
        if analysis == "op":
            return index, "v(vout)"
        if analysis in ("ac", "noise") and KEEPOPINFO.search(head + "\n".join(lines[:index])):
            return index, "op1.v(vout)"
        raise SimulationError("the deck's first analysis after its start must be an op, "
                              "or an ac or noise after 'option keepopinfo'")
    raise SimulationError("the deck has no op, ac or noise after its start to check")


def newton_deck(deck, start, nodeset_file, vout):
    """The started deck with its start by Newton from the nodesets, checked against the transient's vout."""
    head, tail = deck.split(start)
    control = head.rfind(".control")
    lines = tail.split("\n")
    index, level = level_check(head, lines)
    lines[index + 1:index + 1] = [f"if abs({level} - {vout:.12g}) > {SETTLED_VOUT:g}",
                                  '  echo "Error: the operating point left the settled transient"',
                                  "end"]
    return (head[:control] + f".options sparse\n.include {nodeset_file}\n" + head[control:] + NEWTON_START
            + "\n".join(lines))


def settled_start(deck, start, stop, folder, name, run_transient, run_newton):
    """Run a started deck from a settling transient; None where it does not fit or fails.

    run_transient(text, raw_name) runs the transient and returns its vectors; run_newton(text)
    runs the Newton deck and returns its log and whatever else the caller wants, as (log, result).
    """
    folder = Path(folder)
    raw_name = f"{name}_settle.raw"
    transient = settling_deck(deck, start, stop, raw_name)
    if transient is None:
        return None
    # A deck without an operating point to check fails here, not in the fallback below
    head, tail = deck.split(start)
    level_check(head, tail.split("\n"))
    try:
        vectors = run_transient(transient, raw_name)
        nodeset_file = folder / f"{name}_nodesets.spice"
        nodeset_file.write_text(nodesets(vectors))
        log, result = run_newton(newton_deck(deck, start, nodeset_file, vector(vectors, "v(vout)")[-1].real))
        check_log(log, name, NOT_NEWTON)
        return result
    except SimulationError as error:
        log_path = folder / f"{name}.log"
        if log_path.is_file():
            log_path.rename(log_path.with_suffix(".settled.log"))
        print(f"{name}: the settled start failed ({error}); starting it by transient instead", flush=True)
        return None
    finally:
        (folder / raw_name).unlink(missing_ok=True)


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
        """Run a deck whose control block holds '{start}' for its start, from a settling transient where
        it fits, else by optran, retaking a stalled start."""
        def settle(text, raw_name):
            return self.run_transient(f"{name}_settle", f"{title}, settling", text, raw=raw_name)[1]

        def newton(text):
            log, vectors = self.run(name, title, text, raw)
            return log, (log, vectors)

        settled = settled_start(body, "{start}", start_time, self.folder, name, settle, newton)
        if settled is not None:
            return settled

        def attempt(step_options):
            step, options = step_options
            text = body.replace("{start}", f"optran 0 0 0 {step:g} {start_time:g} 0")
            print(f"ngspice: {title} started at {step * 1e6:g} us steps, options {options or 'as given'}", flush=True)
            log, vectors = self.run(name, title, f".options {options}\n{text}" if options else text, raw)
            check_log(log, title, OTHER_START)
            return log, vectors

        return retaken(start_tries(), attempt, self.folder / f"{name}.log", TRANSIENT_START_FAILED, title)
