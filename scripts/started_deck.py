#!/usr/bin/env python3
"""Bench deck with a retaken start"""
import re
import sys
from pathlib import Path

import mode_figures
from ngspice_run import (OTHER_START, START_STEPS, TRANSIENT_OPTIONS, TRANSIENT_STALL, TRANSIENT_START_FAILED,
                         SimulationError, check_log, environment, read_raw, retaken, run_deck, settled_start,
                         start_tries)
import short_stress
from short_stress import MeasureError, read_transient

ROOT = Path(__file__).resolve().parent.parent
TOP_INCLUDE = ".include cells/plavr.spice"
# A deck's own copy of a block, dropped where signoff's netlist supplies the block
BLOCK_INCLUDE = re.compile(r"(?m)^\.include cells/(?!plavr\.spice$)(\S+)\.spice\n")
SUBCIRCUIT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")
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


def supplied_cells(netlist):
    """The subcircuits that signoff's netlist defines, in lower case."""
    try:
        return {name.lower() for name in SUBCIRCUIT.findall(Path(netlist).read_text())}
    except OSError as error:
        raise SimulationError(f"signoff's netlist {netlist} can't be read: {error}") from None


def on_signoff_cells(deck, header, netlist, top_level, options=None):
    """The deck on signoff's models and cells in place of its own, with extra options.

    A configuration that lists only the drawn blocks supplies only those, so the
    deck keeps its copies of the others, from the project's cells folder."""
    if deck.count(TOP_INCLUDE) != 1:
        raise SimulationError(f"the deck must include the top level once as '{TOP_INCLUDE}'")
    includes = f".include {header}\n.include {netlist}\n.include {top_level}"
    if options:
        includes += f"\n.options {options}"
    supplied = supplied_cells(netlist) if BLOCK_INCLUDE.search(deck) else set()

    def own_copy(match):
        return "" if match[1].lower() in supplied else f".include {ROOT / 'cells' / match[1]}.spice\n"

    return BLOCK_INCLUDE.sub(own_copy, deck).replace(TOP_INCLUDE, includes)


def deck_for_step(deck, header, netlist, top_level, step, options=None):
    """The bench deck on signoff's models and cells, with its start taken at this step and extra options."""
    if len(START_LINE.findall(deck)) != 1:
        raise SimulationError("the deck must hold one 'optran 0 0 0 STEP STOP 0' line")
    deck = on_signoff_cells(deck, header, netlist, top_level, options)
    return START_LINE.sub(lambda match: f"optran 0 0 0 {step:g} {match[2]} 0", deck)


def deck_for_transient(deck, header, netlist, top_level, options=None):
    """The transient deck on signoff's models and cells, with extra options."""
    if len(TRAN_LINE.findall(deck)) != 1:
        raise SimulationError("the deck must hold one 'tran STEP STOP START LARGEST' line")
    return on_signoff_cells(deck, header, netlist, top_level, options)


def write_with_options(path, text, options):
    """Write the deck with extra options before its control block, after the header's; return its path."""
    if options:
        text = text.replace("\n.control", f"\n.options {options}\n.control", 1)
    Path(path).write_text(text)
    return Path(path)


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
    """Run a transient deck, retaken another way when it stalls."""
    deck = Path(bench_path).read_text()
    name = Path(bench_path).stem
    deck_path = Path(folder) / f"{name}.sp"

    def attempt(options):
        deck_path.write_text(deck_for_transient(deck, header, netlist, top_level, options))
        print(f"{name}: options {options or 'as in the deck'}", flush=True)
        return figures(run_deck(deck_path, name), required=False)

    return retaken(TRANSIENT_OPTIONS, attempt, deck_path.with_suffix(".log"), TRANSIENT_STALL, name)


def run(bench_path, header, netlist, folder, top_level):
    deck = Path(bench_path).read_text()
    if not START_LINE.search(deck) and TRAN_LINE.search(deck):
        return run_transient(bench_path, header, netlist, folder, top_level)
    starts = START_LINE.findall(deck)
    if len(starts) != 1:
        raise SimulationError(f"{bench_path} must hold one 'optran 0 0 0 STEP STOP 0' line")
    name = Path(bench_path).stem
    deck_path = Path(folder) / f"{name}.sp"

    # From a settling transient where the deck fits it
    def settle(text, raw_name):
        settle_path = Path(folder) / f"{name}_settle.sp"
        settle_path.write_text(text)
        retaken(TRANSIENT_OPTIONS, lambda options: run_deck(
            write_with_options(settle_path, text, options), f"{name} settling"),
            settle_path.with_suffix(".log"), TRANSIENT_STALL, f"{name} settling")
        return read_raw(Path(folder) / raw_name)

    def newton(text):
        deck_path.write_text(text)
        print(f"{name}: start by Newton from the settled transient", flush=True)
        log = run_deck(deck_path, f"{name} from the settled transient")
        return log, figures(log)

    full = on_signoff_cells(deck, header, netlist, top_level)
    settled = settled_start(full, START_LINE.search(full)[0], parse_step(starts[0][1]), folder, name, settle, newton)
    if settled is not None:
        return settled

    def attempt(step_options):
        step, options = step_options
        deck_path.write_text(deck_for_step(deck, header, netlist, top_level, step, options))
        print(f"{name}: start at {step * 1e6:g} us steps, options {options or 'as in the deck'}", flush=True)
        log = run_deck(deck_path, f"{name} with {step * 1e6:g} us start steps")
        check_log(log, name, OTHER_START)
        return figures(log)

    # The deck's own step first
    tries = start_tries(start_steps(parse_step(starts[0][0])))
    return retaken(tries, attempt, deck_path.with_suffix(".log"), TRANSIENT_START_FAILED, name)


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
