#!/usr/bin/env python3
"""Reference drift bench, -40 to 85 C"""
import sys
from pathlib import Path

from ngspice_run import SimulationError, Simulator, environment

TOP_LEVEL = Path("cells") / "plavr.spice"
TEMPS = (-40, -27.5, -15, -2.5, 10, 22.5, 27, 35, 47.5, 60, 72.5, 85)
BANDGAP_MIN = 0.6

CIRCUIT = """
vsupply supply 0 {vdd}
rsupply supply vio 0.5

* default trim code 8, pins through 10 kOhm
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vout 10k

* enabled, en tied to the rail through 10 kOhm, pgood pulled up
ren en vio 10k
rpgood pgood vio 100k

* output capacitor, no load
cout vout esr 1u
resr esr 0 0.1
rload vout 0 1.2g

xdut vio vout 0 trim0 trim1 trim2 trim3 en pgood plavr
"""


def point_deck(temp):
    # The later .temp line takes over from the header's
    return "\n".join([
        f".temp {temp:g}",
        CIRCUIT,
        ".control",
        "set num_threads=1",
        "",
        "* Take the operating point from a start-up transient from zero at this",
        "* temperature. A DC temperature sweep from such a start stalls the npn13G2",
        "* self-heating limiter, so every temperature is a run of its own.",
        "{start}",
        "op",
        "let vref_here = v(xdut.xloops.vref)",
        "let vout_here = v(vout)",
        f"echo drift_point {temp:g} $&vref_here $&vout_here",
        ".endc",
    ])


def parse_point(log, temp):
    lines = [line.split() for line in log.splitlines() if line.startswith("drift_point ")]
    if len(lines) != 1 or len(lines[0]) != 4:
        raise SimulationError(f"{temp:g} C: expected one 'drift_point T VREF VOUT' line, found {len(lines)}")
    try:
        read_temp, vref, vout = (float(field) for field in lines[0][1:])
    except ValueError:
        raise SimulationError(f"{temp:g} C: garbled line {' '.join(lines[0])!r}") from None
    if read_temp != temp:
        raise SimulationError(f"{temp:g} C: the run reports {read_temp:g} C")
    if not vref > BANDGAP_MIN:
        raise SimulationError(f"bandgap core not running at {temp:g} C: vref = {vref:.4g} V")
    return vref, vout


def box_drift(points):
    """Box-method drift of vref and vout in ppm/C from {temp: (vref, vout)}."""
    if len(points) < 2:
        raise SimulationError("box method needs two temperatures at least")
    span = max(points) - min(points)
    vrefs = [vref for vref, vout in points.values()]
    vouts = [vout for vref, vout in points.values()]
    vref_mean = sum(vrefs) / len(vrefs)
    tc_ppm = (max(vrefs) - min(vrefs)) / (vref_mean * span) * 1e6
    vout_tc_ppm = (max(vouts) - min(vouts)) / ((max(vouts) + min(vouts)) / 2) / span * 1e6
    return tc_ppm, vout_tc_ppm, min(vrefs)


def main(top_level=TOP_LEVEL):
    header, netlist, folder = environment()
    simulator = Simulator(header, netlist, folder, Path(top_level).resolve())

    # Take one operating point a temperature
    points = {}
    for temp in TEMPS:
        name = f"drift_{temp:+g}C".replace(".", "p")
        log, _ = simulator.run_started(name, f"reference drift at {temp:g} C", point_deck(temp))
        points[temp] = parse_point(log, temp)
        print(f"drift: {temp:6g} C  vref {points[temp][0]:.6f} V  vout {points[temp][1]:.6f} V", flush=True)

    # Keep the points for the datasheet curve
    lines = ["# temp_c vref_v vout_v"] + [f"{temp:g} {vref:.7f} {vout:.7f}" for temp, (vref, vout) in points.items()]
    (folder / "drift_points.txt").write_text("\n".join(lines) + "\n")

    tc_ppm, vout_tc_ppm, vref_min = box_drift(points)
    print(f"points = {len(points)}")
    print(f"vref_min_v = {vref_min:.6f}")
    print(f"tc_ppm = {tc_ppm:.4f}")
    print(f"vout_tc_ppm = {vout_tc_ppm:.4f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
