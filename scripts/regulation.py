#!/usr/bin/env python3
"""Regulation bench with a 27 C trim."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.trim import DEFAULT_CODE, TARGET_V, TrimError, is_settled, search_code, window_drift  # noqa: E402

TOP_LEVEL = Path("cells") / "plavr.spice"

# Trim conditions
TRIM_TEMP = 27
TRIM_VIO = 3.3
TRIM_LOAD = 10e-3
RAMP_TIME = 10e-6
STOP_TIME = 1e-3
SETTLE_WINDOW = 50e-6
SETTLE_BOUND = 0.5e-3
OUTPUT_STEP = 0.5e-6
SAVE_FROM = STOP_TIME - SETTLE_WINDOW - 10e-6

# Sweep after the trim
SWEEP_TEMPS = (-40, 27, 85)
SWEEP_VIOS = (2.7, 3.3, 3.6)
SWEEP_LOADS = (0.0, 10e-3)

# Start-up transient that gives each operating point. The npn13G2 self-heating
# limiter gets NaN now and then at one step and not at its neighbours, so a
# failed start is taken again at the next step.
START_STEPS = (1e-6, 1.1e-6, 0.9e-6, 1.2e-6, 0.8e-6, 1.3e-6, 0.7e-6)
START_TIME = 3e-3

# The bandgap current is judged by this probe and threshold alone
BANDGAP_PROBE = "v(xdut.xloops.vref)"
BANDGAP_MIN = 0.6

LOG_ERRORS = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|unable to find definition|could not find|"
    r"is not a valid .* line|undefined parameter|unable to open|too (few|many) parameters|"
    r"gmin stepping failed and source stepping failed|nodeset on non-existent node|"
    r"transient op failed|operating point could not be simulated",
    re.IGNORECASE | re.MULTILINE,
)

# A start that the self-heating limiter stalls, which the next step may clear
TRANSIENT_START_FAILED = re.compile(r"transient op failed", re.IGNORECASE)

# An operating point must start from its transient, never from Newton
OTHER_START = re.compile(r"starting (dynamic |true )?gmin stepping|starting source stepping", re.IGNORECASE)


class RegulationError(RuntimeError):
    pass


# Environment

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RegulationError(f"environment lacks {', '.join(missing)}")
    header, netlist, folder = (Path(os.environ[name]).resolve() for name in names)

    # Take the top level from the project's root, where the bench starts
    top_level = TOP_LEVEL.resolve()
    for path in (header, netlist, top_level):
        if not path.is_file():
            raise RegulationError(f"missing file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, top_level, folder


# Parsing

def parse_number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RegulationError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RegulationError(f"{what}: {text!r} is not finite")
    return value


def check_log(text, what, errors=LOG_ERRORS):
    match = errors.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())].strip()
        raise RegulationError(f"{what} failed: {line}")


def parse_raw(text):
    """Names and rows of an ngspice ASCII raw file of real data."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise RegulationError("raw file has no readable header") from None

    # Read the variable table
    names, kinds = [], []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise RegulationError(f"raw file variable line is garbled: {line!r}")
        names.append(fields[1].lower())
        kinds.append(fields[2])
    if len(names) != count or start + count != values_at:
        raise RegulationError("raw file variable table is incomplete")

    # Read the values, one variable a line
    numbers = " ".join(lines[values_at + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise RegulationError(f"raw file holds {len(numbers)} numbers, not {points * (count + 1)}")
    rows = []
    for point in range(points):
        chunk = numbers[point * (count + 1):(point + 1) * (count + 1)]
        if chunk[0] != str(point):
            raise RegulationError(f"raw file point {point} is out of order")
        rows.append([parse_number(each, f"raw file point {point}") for each in chunk[1:]])
    if not rows:
        raise RegulationError("raw file holds no points")
    return names, kinds, rows


def column(names, rows, name):
    if name not in names:
        raise RegulationError(f"raw file lacks {name}")
    index = names.index(name)
    return [row[index] for row in rows]


def parse_points(text):
    """Operating points echoed as 'point TEMP VIO LOAD VOUT BANDGAP'."""
    points = {}
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise RegulationError(f"operating point line is garbled: {line!r}")
        temp, vio, load, vout, bandgap = (parse_number(each, "operating point") for each in fields[1:])
        key = (temp, vio, load)
        if key in points:
            raise RegulationError(f"operating point {key} appears twice")
        points[key] = (vout, bandgap)

    expected = {(float(temp), vio, load) for temp in SWEEP_TEMPS for vio in SWEEP_VIOS for load in SWEEP_LOADS}
    if set(points) != expected:
        missing = sorted(expected - set(points))
        extra = sorted(set(points) - expected)
        raise RegulationError(f"operating points missing {missing} or unexpected {extra}")
    return points


def check_bandgap(points):
    for key, (vout, bandgap) in sorted(points.items()):
        if not bandgap > BANDGAP_MIN:
            raise RegulationError(f"bandgap current absent at {key}: {BANDGAP_PROBE} = {bandgap:.4g}")


def error_pct(vouts):
    """Largest |VOUT / 1.2 - 1| in percent."""
    vouts = list(vouts)
    if not vouts:
        raise RegulationError("no output voltages to judge")
    for vout in vouts:
        if isinstance(vout, bool) or not isinstance(vout, (int, float)) or not math.isfinite(vout):
            raise RegulationError(f"output voltage {vout!r} is not a number")
    return max(abs(vout / TARGET_V - 1) for vout in vouts) * 100


# Decks

def bench_lines(header, netlist, top_level, code, supply_line, vio=TRIM_VIO, load=TRIM_LOAD):
    bits = [(code >> bit) & 1 for bit in range(4)]
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {top_level}",
        f".param vdd={vio:g} iload={load:g}",
        "",
        "* supply through 1 Ohm",
        supply_line,
        "rsupply supply vio 1",
        "",
        "* output capacitor and load, which folds back below 0.5 V",
        "cout vout esr 1u",
        "resr esr 0 0.1",
        "vloadset loadset 0 dc {iload}",
        "bload vout 0 i = v(loadset) * min(max(v(vout), 0), 0.5) / 0.5",
        "",
        "* trim pins at code-bit x vout, through 10 kOhm",
    ]
    for bit, level in enumerate(bits):
        lines.append(f"etrim{bit} drive{bit} 0 vout 0 {level}")
        lines.append(f"rtrim{bit} drive{bit} trim{bit} 10k")
    lines += ["", "xdut vio vout 0 trim0 trim1 trim2 trim3 plavr", ""]
    return lines


def transient_deck(header, netlist, top_level, code, raw_path):
    lines = [f"* Regulation trim transient, code {code}"]
    lines += bench_lines(header, netlist, top_level, code, f"vsupply supply 0 pwl(0 0 {RAMP_TIME:g} {TRIM_VIO})")
    lines += [
        ".options interp",
        ".control",
        "set num_threads=1",
        f"option temp={TRIM_TEMP}",
        f"tran {OUTPUT_STEP:g} {STOP_TIME:g} {SAVE_FROM:g}",
        "set filetype=ascii",
        f"write {raw_path}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def operating_deck(header, netlist, top_level, code, temp, vio, load, step=START_STEPS[0]):
    lines = [f"* Regulation operating point, code {code}, {temp} C, {vio} V, {load * 1e3:g} mA"]
    lines += bench_lines(header, netlist, top_level, code, "vsupply supply 0 dc {vdd}", vio, load)

    # The later .temp line takes over from the header's
    lines.insert(2, f".temp {temp:g}")
    lines += [
        ".control",
        "set num_threads=1",
        "",
        "* Take the operating point from a start-up transient from zero at this",
        "* temperature. A DC temperature sweep from such a start stalls the npn13G2",
        "* self-heating limiter, so every point is a run of its own.",
        f"optran 0 0 0 {step:g} {START_TIME:g} 0",
        "op",
        "let output = v(vout)",
        f"let bandgap = {BANDGAP_PROBE}",
        f"echo point {temp:g} {vio:g} {load:g} $&output $&bandgap",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_ngspice(deck_path, what):
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise RegulationError(f"{what} failed: ngspice exit {result.returncode}, see {log_path}")
    check_log(text, what)
    return text


# Procedure

class TrimBench:
    def __init__(self, header, netlist, top_level, folder):
        self.header, self.netlist, self.top_level, self.folder = header, netlist, top_level, folder

    def read_vout(self, code):
        name = f"trim_code{code:02d}"
        deck_path = self.folder / f"{name}.sp"
        raw_path = self.folder / f"{name}.raw"
        raw_path.unlink(missing_ok=True)
        deck_path.write_text(transient_deck(self.header, self.netlist, self.top_level, code, raw_path))
        print(f"regulation: transient at code {code}", flush=True)
        run_ngspice(deck_path, f"transient at code {code}")
        if not raw_path.is_file():
            raise RegulationError(f"transient at code {code} wrote no {raw_path.name}")

        # Judge the last window
        names, kinds, rows = parse_raw(raw_path.read_text(errors="replace"))
        times = column(names, rows, "time")
        vouts = column(names, rows, "v(vout)")
        drift = window_drift(times, vouts, SETTLE_WINDOW)
        if not is_settled(times, vouts, SETTLE_WINDOW, SETTLE_BOUND):
            raise RegulationError(f"code {code} has not settled: {drift * 1e3:.3f} mV drift in the last "
                                  f"{SETTLE_WINDOW * 1e6:g} us")
        bandgap = column(names, rows, BANDGAP_PROBE.lower())[-1]
        if not bandgap > BANDGAP_MIN:
            raise RegulationError(f"bandgap current absent at code {code}: {BANDGAP_PROBE} = {bandgap:.4g}")

        # Keep the output window and drop the bulky raw file
        window = "".join(f"{time:.6e} {vout:.6f}\n" for time, vout in zip(times, vouts))
        (self.folder / f"{name}_vout.txt").write_text(window)
        raw_path.unlink()
        return vouts[-1]

    def sweep(self, code):
        print(f"regulation: operating points at code {code}", flush=True)
        text = "".join(self.operating_point(code, temp, vio, load)
                       for temp in SWEEP_TEMPS for vio in SWEEP_VIOS for load in SWEEP_LOADS)
        points = parse_points(text)
        check_bandgap(points)
        for (temp, vio, load), (vout, bandgap) in sorted(points.items()):
            print(f"regulation: code {code:2d} {temp:4g} C {vio:.1f} V {load * 1e3:4g} mA  vout {vout:.5f} V")
        return error_pct(vout for vout, bandgap in points.values())

    def operating_point(self, code, temp, vio, load):
        deck_path = self.folder / f"operating_code{code:02d}_{temp:+d}C_{vio:g}V_{load * 1e3:g}mA.sp"
        what = f"operating point at code {code}, {temp} C, {vio:g} V, {load * 1e3:g} mA"
        for step in START_STEPS:
            deck_path.write_text(operating_deck(self.header, self.netlist, self.top_level, code, temp, vio, load, step))
            try:
                log = run_ngspice(deck_path, what)
                check_log(log, what, OTHER_START)
                return log
            except RegulationError as error:
                log_path = deck_path.with_suffix(".log")
                log = log_path.read_text(errors="replace") if log_path.is_file() else ""
                if not TRANSIENT_START_FAILED.search(log) or step == START_STEPS[-1]:
                    raise
                print(f"regulation: {what} failed at {step * 1e6:g} us steps ({error}); taking the start again",
                      flush=True)


def main():
    bench = TrimBench(*environment())

    # Search the code at 27 C and 10 mA
    result = search_code(bench.read_vout)

    # Sweep supply, load and temperature
    trimmed = bench.sweep(result.code)
    untrimmed = trimmed if result.code == DEFAULT_CODE else bench.sweep(DEFAULT_CODE)

    print(f"trim_code = {result.code}")
    print(f"error_pct = {trimmed:.4f}")
    print(f"untrimmed_pct = {untrimmed:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RegulationError, TrimError) as error:
        print(f"regulation: {error}", file=sys.stderr)
        sys.exit(1)
