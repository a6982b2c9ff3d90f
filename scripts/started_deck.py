#!/usr/bin/env python3
"""Bench deck with a retaken start"""
import re
import sys
from pathlib import Path

import mode_figures
from ngspice_run import (OTHER_START, START_STEPS, TRANSIENT_OPTIONS, TRANSIENT_STALL, TRANSIENT_START_FAILED,
                         SimulationError, check_log, environment, run_deck)
import short_stress
from short_stress import MeasureError, read_transient

ROOT = Path(__file__).resolve().parent.parent
TOP_INCLUDE = ".include cells/plavr.spice"
# A deck's own copies of the blocks, which signoff's netlist supplies
BLOCK_INCLUDE = re.compile(r"(?m)^\.include cells/(?!plavr\.spice$)\S+\.spice\n")
START_LINE = re.compile(r"(?m)^optran 0 0 0 (\S+) (\S+) 0$")
TRAN_LINE = re.compile(r"(?m)^tran (\S+) (\S+) (\S+) (\S+)$")

# A printed figure, or a measure's line with the window or time it read
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"(?:\s+(?:from|to|at)=\s*\S+)*\s*$")


def start_steps(own):
    """The deck's own step first, then the shared list."""
    return [own] + [step for step in START_STEPS if abs(step - own) > 1e-12]


def parse_step(text):
    scale = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
    except (ValueError, IndexError):
        raise SimulationError(f"start step {text!r} is not a number") from None


def deck_for_step(deck, header, netlist, top_level, step, options=None):
    """The bench deck on signoff's models and cells, with its start taken at this step and extra options."""
    if deck.count(TOP_INCLUDE) != 1:
        raise SimulationError(f"the deck must include the top level once as '{TOP_INCLUDE}'")
    starts = START_LINE.findall(deck)
    if len(starts) != 1:
        raise SimulationError("the deck must hold one 'optran 0 0 0 STEP STOP 0' line")
    includes = f".include {header}\n.include {netlist}\n.include {top_level}"
    if options:
        includes += f"\n.options {options}"
    deck = BLOCK_INCLUDE.sub("", deck).replace(TOP_INCLUDE, includes)
    return START_LINE.sub(lambda match: f"optran 0 0 0 {step:g} {match[2]} 0", deck)


def deck_for_transient(deck, header, netlist, top_level, options=None, largest=None):
    """The transient deck on signoff's models and cells, with extra options and its largest step if given."""
    if deck.count(TOP_INCLUDE) != 1:
        raise SimulationError(f"the deck must include the top level once as '{TOP_INCLUDE}'")
    if len(TRAN_LINE.findall(deck)) != 1:
        raise SimulationError("the deck must hold one 'tran STEP STOP START LARGEST' line")
    includes = f".include {header}\n.include {netlist}\n.include {top_level}"
    if options:
        includes += f"\n.options {options}"
    deck = BLOCK_INCLUDE.sub("", deck).replace(TOP_INCLUDE, includes)
    if largest is None:
        return deck
    return TRAN_LINE.sub(lambda match: f"tran {match[1]} {match[2]} {match[3]} {largest}", deck)


def figures(log, required=True):
    """Every 'name = number' line that the deck printed; a name printed twice must agree."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match[1], float(match[2])
        if name in found and found[name] != value:
            raise SimulationError(f"{name} printed as {found[name]:g} and as {value:g}")
        found[name] = value
    if required and not found:
        raise SimulationError("the deck printed no figure")
    return found


def run_transient(bench_path, header, netlist, folder, top_level):
    """Run a transient deck, retaken another way when the self-heating limiter stalls it."""
    deck = Path(bench_path).read_text()
    name = Path(bench_path).stem
    deck_path = Path(folder) / f"{name}.sp"
    for attempt, options in enumerate(TRANSIENT_OPTIONS):
        deck_path.write_text(deck_for_transient(deck, header, netlist, top_level, options))
        print(f"{name}: options {options or 'as in the deck'}", flush=True)
        try:
            return figures(run_deck(deck_path, name), required=False)
        except SimulationError as error:
            log_path = deck_path.with_suffix(".log")
            text = log_path.read_text(errors="replace") if log_path.is_file() else ""
            if not TRANSIENT_STALL.search(text):
                raise
            # Keep the stalled run's log beside the next one
            log_path.rename(log_path.with_suffix(f".stalled{attempt + 1}.log"))
            print(f"{name}: the transient stalled ({error}); taking it again", flush=True)
    raise SimulationError(f"{name}: the transient stalled at every step")


def run(bench_path, header, netlist, folder, top_level):
    deck = Path(bench_path).read_text()
    if not START_LINE.search(deck) and TRAN_LINE.search(deck):
        return run_transient(bench_path, header, netlist, folder, top_level)
    starts = START_LINE.findall(deck)
    if len(starts) != 1:
        raise SimulationError(f"{bench_path} must hold one 'optran 0 0 0 STEP STOP 0' line")
    name = Path(bench_path).stem
    deck_path = Path(folder) / f"{name}.sp"
    # Every start step, then the deck's own step with first-order integration
    own = parse_step(starts[0][0])
    tries = [(step, None) for step in start_steps(own)] + [(own, option) for option in TRANSIENT_OPTIONS if option]
    for step, options in tries:
        deck_path.write_text(deck_for_step(deck, header, netlist, top_level, step, options))
        print(f"{name}: start at {step * 1e6:g} us steps, options {options or 'as in the deck'}", flush=True)
        try:
            log = run_deck(deck_path, f"{name} with {step * 1e6:g} us start steps")
            check_log(log, name, OTHER_START)
            return figures(log)
        except SimulationError as error:
            log_path = deck_path.with_suffix(".log")
            text = log_path.read_text(errors="replace") if log_path.is_file() else ""
            if not TRANSIENT_START_FAILED.search(text):
                raise
            print(f"{name}: the start stalled ({error}); taking it again", flush=True)
    raise SimulationError(f"{name}: the start stalled at every step")


def main(bench):
    header, netlist, folder = environment()
    values = run(ROOT / "benches" / f"{bench}.sp", header, netlist, folder, ROOT / "cells" / "plavr.spice")

    # Add the figures of the mode and stress benches from the raw file the deck wrote
    if bench in mode_figures.BENCHES:
        values.update(mode_figures.BENCHES[bench](read_transient(Path(folder) / f"{bench}.raw")))
    elif bench == "stress":
        text = "\n".join(Path(path).read_text() for path in (netlist, ROOT / "cells" / "plavr.spice",
                                                            Path(folder) / "stress.sp"))
        stress, notes = short_stress.stress_figures(read_transient(Path(folder) / "stress.raw"),
                                                    short_stress.hv_devices(text))
        for note in notes:
            print(note)
        values.update(stress)
    if not values:
        raise SimulationError(f"{bench} gave no figure")
    for name, value in values.items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: started_deck.py BENCH")
    try:
        main(sys.argv[1])
    except (SimulationError, MeasureError, OSError) as error:
        print(f"started_deck: {error}", file=sys.stderr)
        sys.exit(1)
