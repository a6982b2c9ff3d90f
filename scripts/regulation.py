#!/usr/bin/env python3
"""Regulation bench with a 27 C trim."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model.trim import DEFAULT_CODE, TARGET_V, TrimError, is_settled, search_code, window_drift  # noqa: E402
from ngspice_run import SimulationError, Simulator, environment, vector  # noqa: E402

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

# Sweep after the trim. At each temperature one transient from zero steps
# the supply and the load through the six points and holds each long
# enough to settle; the first point also holds the start-up and the lag
# network's tail. The regulator cannot sink current, so the order never
# releases the load or raises the supply at no load, after which only the
# output's own few microamps would bring it back down.
SWEEP_TEMPS = (-40, 27, 85)
SWEEP_VIOS = (2.7, 3.3, 3.6)
SWEEP_LOADS = (0.0, 10e-3)
SEGMENTS = ((3.6, 0.0), (3.3, 0.0), (2.7, 0.0), (2.7, 10e-3), (3.3, 10e-3), (3.6, 10e-3))
FIRST_SEGMENT = 2e-3
SEGMENT_TIME = 1e-3
VIO_EDGE = 50e-6
LOAD_EDGE = 10e-6

# The bandgap current is judged by this probe and threshold alone
BANDGAP_PROBE = "v(xdut.xloops.vref)"
BANDGAP_MIN = 0.6


class RegulationError(RuntimeError):
    pass


# Environment

def top_level():
    """The regulator's top level, from the project's root, where the bench starts."""
    path = TOP_LEVEL.resolve()
    if not path.is_file():
        raise RegulationError(f"missing file {path}")
    return path


# Parsing

def parse_number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RegulationError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RegulationError(f"{what}: {text!r} is not finite")
    return value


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

def bench_lines(code, supply_line, vio=TRIM_VIO, load=TRIM_LOAD, load_line="vloadset loadset 0 dc {iload}"):
    bits = [(code >> bit) & 1 for bit in range(4)]
    lines = [
        f".param vdd={vio:g} iload={load:g}",
        "",
        "* supply through 1 Ohm",
        supply_line,
        "rsupply supply vio 1",
        "",
        "* output capacitor and load, which folds back below 0.5 V",
        "cout vout esr 1u",
        "resr esr 0 0.1",
        load_line,
        "bload vout 0 i = v(loadset) * min(max(v(vout), 0), 0.5) / 0.5",
        "",
        "* trim pins at code-bit x vout, through 10 kOhm",
    ]
    for bit, level in enumerate(bits):
        lines.append(f"etrim{bit} drive{bit} 0 vout 0 {level}")
        lines.append(f"rtrim{bit} drive{bit} trim{bit} 10k")
    lines += [
        "",
        "* enabled, en tied to the rail through 10 kOhm, pgood pulled up",
        "ren en vio 10k",
        "rpgood pgood vio 100k",
        "",
        "xdut vio vout 0 trim0 trim1 trim2 trim3 en pgood plavr",
        "",
    ]
    return lines


def transient_body(code, raw_name):
    lines = bench_lines(code, f"vsupply supply 0 pwl(0 0 {RAMP_TIME:g} {TRIM_VIO})")
    lines += [
        ".options interp",
        ".control",
        "set num_threads=1",
        f"option temp={TRIM_TEMP}",
        f"tran {OUTPUT_STEP:g} {STOP_TIME:g} {SAVE_FROM:g}",
        "set filetype=ascii",
        f"write {raw_name}",
        ".endc",
    ]
    return "\n".join(lines)


def segment_ends():
    """End time of each segment of the sweep transient."""
    return [FIRST_SEGMENT + index * SEGMENT_TIME for index in range(len(SEGMENTS))]


def staircase(values, edge, start=0.0):
    """PWL points from start at t = 0 to the first value at the end of the rail ramp, then each
    segment's value, moving to the next over edge."""
    points = [(0.0, start), (RAMP_TIME, values[0])]
    for end, (before, after) in zip(segment_ends(), zip(values, values[1:])):
        if after != before:
            points += [(end, before), (end + edge, after)]
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def sweep_body(code, temp, raw_name):
    """One transient at temp that visits every point of SEGMENTS in turn."""
    vios = [vio for vio, load in SEGMENTS]
    loads = [load for vio, load in SEGMENTS]
    # The supply ramps from zero, the load starts at its first value
    load_points = staircase(loads, LOAD_EDGE, start=loads[0])
    lines = [f".temp {temp:g}"]
    lines += bench_lines(code, f"vsupply supply 0 pwl({staircase(vios, VIO_EDGE)})",
                         vios[0], loads[0], f"vloadset loadset 0 pwl({load_points})")
    lines += [
        ".options interp",
        ".control",
        "set num_threads=1",
        f"save v(vout) {BANDGAP_PROBE}",
        f"tran {OUTPUT_STEP:g} {segment_ends()[-1]:g}",
        "set filetype=ascii",
        f"write {raw_name} v(vout) {BANDGAP_PROBE}",
        ".endc",
    ]
    return "\n".join(lines)


def segment_points(vectors, temp):
    """(temp, vio, load): (vout, bandgap) from the last SETTLE_WINDOW of each segment, each settled."""
    times = [float(each) for each in vector(vectors, "time")]
    vouts = [float(each) for each in vector(vectors, "v(vout)")]
    bandgaps = [float(each) for each in vector(vectors, BANDGAP_PROBE)]
    points = {}
    for end, (vio, load) in zip(segment_ends(), SEGMENTS):
        what = f"{temp:g} C, {vio:g} V, {load * 1e3:g} mA"
        count = sum(1 for time in times if time <= end + OUTPUT_STEP / 10)
        if count < 2 or times[count - 1] < end - OUTPUT_STEP:
            raise RegulationError(f"{what}: the transient does not reach {end * 1e3:g} ms")
        drift = window_drift(times[:count], vouts[:count], SETTLE_WINDOW)
        if drift >= SETTLE_BOUND:
            raise RegulationError(f"{what} has not settled: {drift * 1e3:.3f} mV drift in the last "
                                  f"{SETTLE_WINDOW * 1e6:g} us")
        window_vouts = [vout for time, vout in zip(times[:count], vouts[:count])
                        if time >= times[count - 1] - SETTLE_WINDOW]
        points[(float(temp), vio, load)] = (parse_number(sum(window_vouts) / len(window_vouts), "output voltage"),
                                            parse_number(bandgaps[count - 1], "bandgap probe"))
    return points


# Procedure

class TrimBench:
    def __init__(self, simulator):
        self.simulator = simulator
        self.folder = simulator.folder

    def read_vout(self, code):
        name = f"trim_code{code:02d}"
        print(f"regulation: transient at code {code}", flush=True)
        _, vectors = self.simulator.run_transient(name, f"Regulation trim transient, code {code}",
                                                  transient_body(code, f"{name}.raw"), raw=f"{name}.raw")

        # Judge the last window
        times = [float(each) for each in vector(vectors, "time")]
        vouts = [float(each) for each in vector(vectors, "v(vout)")]
        drift = window_drift(times, vouts, SETTLE_WINDOW)
        if not is_settled(times, vouts, SETTLE_WINDOW, SETTLE_BOUND):
            raise RegulationError(f"code {code} has not settled: {drift * 1e3:.3f} mV drift in the last "
                                  f"{SETTLE_WINDOW * 1e6:g} us")
        bandgap = float(vector(vectors, BANDGAP_PROBE)[-1])
        if not bandgap > BANDGAP_MIN:
            raise RegulationError(f"bandgap current absent at code {code}: {BANDGAP_PROBE} = {bandgap:.4g}")

        # Keep the output window and drop the bulky raw file
        window = "".join(f"{time:.6e} {vout:.6f}\n" for time, vout in zip(times, vouts))
        (self.folder / f"{name}_vout.txt").write_text(window)
        (self.folder / f"{name}.raw").unlink()
        return vouts[-1]

    def sweep(self, code):
        print(f"regulation: sweep at code {code}", flush=True)
        points = {}
        for temp in SWEEP_TEMPS:
            name = f"sweep_code{code:02d}_{temp:+d}C"
            _, vectors = self.simulator.run_transient(name, f"Regulation sweep at code {code}, {temp} C",
                                                      sweep_body(code, temp, f"{name}.raw"), raw=f"{name}.raw")
            (self.folder / f"{name}.raw").unlink()
            points.update(segment_points(vectors, temp))
        expected = {(float(temp), vio, load) for temp in SWEEP_TEMPS for vio in SWEEP_VIOS for load in SWEEP_LOADS}
        if set(points) != expected:
            raise RegulationError(f"the sweep missed {sorted(expected - set(points))}")
        check_bandgap(points)
        for (temp, vio, load), (vout, bandgap) in sorted(points.items()):
            print(f"regulation: code {code:2d} {temp:4g} C {vio:.1f} V {load * 1e3:4g} mA  vout {vout:.5f} V")
        return error_pct(vout for vout, bandgap in points.values())


def main():
    header, netlist, folder = environment()
    bench = TrimBench(Simulator(header, netlist, folder, top_level()))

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
    except (RegulationError, SimulationError, TrimError) as error:
        print(f"regulation: {error}", file=sys.stderr)
        sys.exit(1)
