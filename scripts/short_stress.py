"""Shorted-output figures"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ngspice_run import SimulationError, read_raw  # noqa: E402

HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = ("d", "g", "s", "b")
BAND = 0.02
SETTLED_WINDOW = 10e-6


class MeasureError(Exception):
    pass


def read_transient(path):
    """Vectors of an ngspice transient raw file, binary or ascii, by lower-case name."""
    try:
        vectors = read_raw(path)
    except SimulationError as error:
        raise MeasureError(str(error)) from None
    if "time" not in vectors or np.iscomplexobj(vectors["time"]):
        raise MeasureError(f"{path}: not a transient")
    return vectors


def read_subcircuits(text):
    """Return subcircuit ports and instance lines from SPICE text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text.lower())
    subcircuits = {}
    top = []
    current = None
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0] == ".subckt":
            current = fields[1]
            subcircuits[current] = {"ports": fields[2:], "instances": []}
        elif fields[0] == ".ends":
            current = None
        elif fields[0].startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            instance = (fields[0], nodes[:-1], nodes[-1])
            (subcircuits[current]["instances"] if current else top).append(instance)
    return subcircuits, top


def hv_devices(text):
    """Return (path, model, {terminal: net}) for every sg13_hv MOS, with nets as ngspice names them."""
    subcircuits, top = read_subcircuits(text)
    devices = []

    def walk(instances, prefix, netmap):
        for name, nodes, model in instances:
            nets = [netmap.get(node, prefix + node) for node in nodes]
            nets = ["0" if net in ("0", "gnd") else net for net in nets]
            path = prefix + name
            if model in HV_MODELS:
                if len(nets) != 4:
                    raise MeasureError(f"{path}: {len(nets)} terminals on {model}")
                devices.append((path, model, dict(zip(TERMINALS, nets))))
            elif model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(ports) != len(nets):
                    raise MeasureError(f"{path}: {len(nets)} nets for {len(ports)} ports of {model}")
                walk(subcircuits[model]["instances"], path + ".", dict(zip(ports, nets)))

    walk(top, "", {})
    if not devices:
        raise MeasureError("no sg13_hv device in the netlist")
    return devices


def node_voltage(vectors, net):
    if net == "0":
        return np.zeros_like(vectors["time"])
    name = f"v({net})"
    if name not in vectors:
        raise MeasureError(f"net {net} is not in the rawfile")
    return vectors[name]


def device_stress(vectors, devices):
    """Return the largest pair voltage and gate-source voltage of each device, as (volts, pair) tuples."""
    stress = {}
    for path, _, nets in devices:
        voltages = {terminal: node_voltage(vectors, net) for terminal, net in nets.items()}
        pairs = {}
        for first in range(4):
            for second in range(first + 1, 4):
                one, other = TERMINALS[first], TERMINALS[second]
                pairs[one + other] = float(np.max(np.abs(voltages[one] - voltages[other])))
        worst = max(pairs, key=pairs.get)
        stress[path] = {"pair": (pairs[worst], worst), "gate": (pairs["gs"], "gs")}
    return stress


def short_window(vectors):
    """Return the times the short is applied and released, from v(short) crossing half."""
    time = vectors["time"]
    if "v(short)" not in vectors:
        raise MeasureError("v(short) is not in the rawfile")
    on = vectors["v(short)"] > 0.5
    if not on.any():
        raise MeasureError("the short is never applied")
    first = int(np.argmax(on))
    last = len(on) - 1 - int(np.argmax(on[::-1]))
    if first == 0 or last == len(on) - 1:
        raise MeasureError("the short starts before or ends after the recorded window")
    return time[first], time[last + 1]


def short_figures(vectors, pass_path, devices):
    time = vectors["time"]
    for name in ("v(vout)", "i(vsupply)"):
        if name not in vectors:
            raise MeasureError(f"{name} is not in the rawfile")
    start, release = short_window(vectors)
    vout = vectors["v(vout)"]
    supply = -vectors["i(vsupply)"]

    # rail current while shorted
    during = (time >= start) & (time <= release)
    settled = during & (time >= release - SETTLED_WINDOW)
    figures = {
        "ivio_peak_ma": float(np.max(supply[during])) * 1e3,
        "ivio_settled_ma": float(np.mean(supply[settled])) * 1e3,
    }

    # pass device gate drive
    by_path = {path: nets for path, _, nets in devices}
    if pass_path not in by_path:
        raise MeasureError(f"pass device {pass_path} not found")
    nets = by_path[pass_path]
    vsg = node_voltage(vectors, nets["s"]) - node_voltage(vectors, nets["g"])
    figures["pass_vsg_max_v"] = float(np.max(vsg))

    # recovery after the release
    after = time > release
    final = float(vout[-1])
    if not 1.0 < final < 1.4:
        raise MeasureError(f"output ends at {final:.3f} V, not regulating")
    outside = after & (np.abs(vout - final) > BAND * final)
    last_outside = float(np.max(time[outside])) if outside.any() else release
    if last_outside >= time[-1]:
        raise MeasureError("output still outside 2% at the end of the run")
    figures["recovery_us"] = (last_outside - release) * 1e6
    figures["vout_peak_after_v"] = float(np.max(vout[after]))
    figures["vout_final_v"] = final

    stress, notes = stress_figures(vectors, devices)
    figures.update(stress)
    return figures, notes


def stress_figures(vectors, devices):
    """Largest terminal pair and gate-source voltage over every sg13_hv device."""
    stress = device_stress(vectors, devices)
    worst_pair = max(stress, key=lambda path: stress[path]["pair"][0])
    worst_gate = max(stress, key=lambda path: stress[path]["gate"][0])
    figures = {"hv_pair_max_v": stress[worst_pair]["pair"][0], "hv_vgs_max_v": stress[worst_gate]["gate"][0]}
    notes = [f"worst pair {worst_pair} {stress[worst_pair]['pair'][1]}",
             f"worst gate {worst_gate} gs"]
    return figures, notes


def main(argv):
    bench = argv[1] if len(argv) > 1 else "short"
    if len(argv) > 2 or bench not in ("short", "stress"):
        print("usage: short_stress.py [short|stress]")
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / (bench + '.raw')}")
    try:
        vectors = read_transient(folder / f"{bench}.raw")
        netlist = (folder / "cells.spice").read_text() + "\n" + (folder / "run.sp").read_text()
        devices = hv_devices(netlist)
        print(f"scanning {len(devices)} sg13_hv devices")
        if bench == "short":
            figures, notes = short_figures(vectors, "xdut.xloops.xpass.xmpass", devices)
        else:
            figures, notes = stress_figures(vectors, devices)
    except (MeasureError, OSError) as error:
        print(f"Error: {error}")
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
