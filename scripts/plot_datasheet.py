#!/usr/bin/env python3
"""Datasheet curves"""
import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model.trim import DEFAULT_CODE, HIGHEST_CODE, LOWEST_CODE, TARGET_V, vout_for_code  # noqa: E402
from mode_figures import LOGIC_LEVEL, last_edge  # noqa: E402
from short_stress import MeasureError, read_transient  # noqa: E402

SIZE = (6, 3.5)
DPI = 100
MODEL_ESRS = ("0.01", "0.5")


class PlotError(RuntimeError):
    pass


# Reading numbers

def read_rows(path, width=None):
    """Rows of numbers of a text file, skipping blank lines and lines that start with '#'."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise PlotError(f"{path} line {number} is not numbers: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path} line {number} holds a value that is not finite")
        if width is not None and len(row) != width:
            raise PlotError(f"{path} line {number} has {len(row)} columns, not {width}")
        if rows and len(row) != len(rows[0]):
            raise PlotError(f"{path} line {number} has {len(row)} columns, not {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path} holds no numbers")
    return rows


def read_wrdata(path, vectors):
    """Scale and vectors of an ngspice wrdata file, which writes the scale before every vector."""
    rows = read_rows(path, 2 * vectors)
    scale = [row[0] for row in rows]
    for index in range(1, vectors):
        if any(row[2 * index] != row[0] for row in rows):
            raise PlotError(f"{path} column {2 * index + 1} does not repeat the scale")
    return scale, *([row[2 * index + 1] for row in rows] for index in range(vectors))


def read_headed(path, names):
    """Columns of a file whose first line is '# ' and the column names."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    first = path.read_text(errors="replace").split("\n", 1)[0].split()
    if first != ["#", *names]:
        raise PlotError(f"{path} begins {' '.join(first)!r}, not '# {' '.join(names)}'")
    rows = read_rows(path, len(names))
    return [list(column) for column in zip(*rows)]


def check_rising(path, values):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise PlotError(f"{path} has a scale that does not rise")


# Finding run folders

def folder_point(name, corner):
    """Parameters and sample of a run folder named as signoff names it, or None for another corner."""
    if name != corner and not name.startswith(corner + "_"):
        return None
    fields = name[len(corner) + 1:].split("_") if name != corner else []
    if len(fields) % 2:
        return None
    point, sample = {}, None
    for key, value in zip(fields[0::2], fields[1::2]):
        try:
            number = float(value)
        except ValueError:
            return None
        if key == "sample":
            sample = int(number)
        else:
            point[key] = number
    return point, sample


def run_folder(bench_folder, corner, **params):
    """The folder of the nominal run at this corner and these parameters."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise PlotError(f"missing run folder {bench_folder}")
    wanted = {key: float(value) for key, value in params.items()}
    found = [folder for folder in sorted(bench_folder.iterdir())
             if folder.is_dir() and folder_point(folder.name, corner) == (wanted, None)]
    if not found:
        described = " ".join([corner, *(f"{key}={value}" for key, value in params.items())])
        raise PlotError(f"no run at {described} in {bench_folder}")
    if len(found) > 1:
        raise PlotError(f"{len(found)} runs match in {bench_folder}: {', '.join(folder.name for folder in found)}")
    return found[0]


def drift_points(folder):
    """Temperature, VREF and VOUT from the drift bench's drift_points.txt."""
    points = sorted(tuple(row) for row in read_rows(Path(folder) / "drift_points.txt", 3))
    if len(points) < 2:
        raise PlotError(f"{folder}/drift_points.txt holds {len(points)} point, fewer than two")
    if len({point[0] for point in points}) != len(points):
        raise PlotError(f"{folder}/drift_points.txt repeats a temperature")
    return points


def trim_readings(folder):
    """Settled VOUT at each code that the trim search visited, from its trim_codeNN_vout.txt files."""
    readings = {}
    for path in Path(folder).glob("trim_code*_vout.txt"):
        match = re.fullmatch(r"trim_code(\d\d)_vout\.txt", path.name)
        if not match:
            raise PlotError(f"{path} is not named trim_codeNN_vout.txt")
        readings[int(match.group(1))] = read_rows(path, 2)[-1][1]
    if DEFAULT_CODE not in readings:
        raise PlotError(f"{folder} holds no reading at the default code {DEFAULT_CODE}")
    return readings


# Drawing

def axes_grid(axes):
    axes.grid(True, which="both", linewidth=0.4)


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name, dpi=DPI)
    plt.close(figure)
    print(f"plot_datasheet: wrote {out / name}", flush=True)


def plot_psrr(runs, corner, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for esr in ("0.01", "0.5"):
        path = run_folder(runs("psrr"), corner, esr=esr) / "psrr_db.txt"
        frequency, rejection = read_wrdata(path, 1)
        axes.semilogx(frequency, rejection, label=f"ESR {esr} Ohm")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title(f"Supply rejection at 10 mA, {corner}, extracted core")
    axes_grid(axes)
    axes.legend()
    save(figure, out, "psrr.png")


def plot_psrr_model(model, corner, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for esr in MODEL_ESRS:
        path = model / f"psrr_curves_esr_{esr}.txt"
        frequency, modelled, transistors = read_headed(path, ["frequency_hz", "model_db", "transistors_db"])
        check_rising(path, frequency)
        line, = axes.semilogx(frequency, transistors, label=f"transistors, ESR {esr} Ohm")
        axes.semilogx(frequency, modelled, "--", color=line.get_color(), label=f"model, ESR {esr} Ohm")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title(f"Supply rejection at 10 mA, model and transistors, {corner}")
    axes_grid(axes)
    axes.legend(fontsize="small")
    save(figure, out, "psrr_model.png")


def plot_loop(runs, corner, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for load, label in ((0, "no load"), (0.001, "1 mA"), (0.01, "10 mA")):
        path = run_folder(runs("loop"), corner, iload=load) / "loop_gain.txt"
        frequency, decibels, degrees = read_wrdata(path, 2)
        gain.semilogx(frequency, decibels, label=label)
        phase.semilogx(frequency, degrees, label=label)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title(f"Regulation loop gain, ESR 0.1 Ohm, {corner}, extracted core")
    for axes in (gain, phase):
        axes_grid(axes)
    gain.legend(fontsize="small")
    save(figure, out, "loop_gain.png")


def plot_startup(runs, corner, out):
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axes, ramp, label in zip(panels, (1e-5, 1e-3), ("10 us", "1 ms")):
        for load, name in ((0, "no load"), (0.01, "10 mA")):
            path = run_folder(runs("startup"), corner, iload=load, tramp=ramp) / "startup_vout.txt"
            time, vout = read_wrdata(path, 1)
            axes.plot([each * 1e6 for each in time], vout, label=name)
        axes.axvline(ramp * 1e6, color="grey", linewidth=0.8, linestyle=":")
        axes.set_title(f"rail at 2.7 V after {label}", fontsize="medium")
        axes.set_xlabel("time (us)")
        axes_grid(axes)
    panels[0].set_ylabel("vout (V)")
    panels[0].legend(fontsize="small")
    figure.suptitle(f"Start-up from zero, {corner}, extracted core", fontsize="medium")
    save(figure, out, "startup.png")


def plot_wakeup(runs, corner, out):
    figure, panels = plt.subplots(3, 2, figsize=(6, 5), sharex="col", sharey="row")
    cases = ((0, "from 0 V"), (2e-5, "after 20 us low"))
    for column, (pulse, label) in enumerate(cases):
        path = run_folder(runs("wakeup"), corner, iload=0.01, pulse=pulse) / "wakeup.raw"
        try:
            vectors = read_transient(path)
            time, vio = vectors["time"], vectors["v(vio)"]
            edge = last_edge(time, vectors["v(en)"] / vio.clip(min=1e-3), LOGIC_LEVEL, True)
            traces = [vectors[name] for name in ("v(en)", "v(vout)", "v(pgood)")]
        except (MeasureError, KeyError) as error:
            raise PlotError(f"{path}: {error}") from None
        window = (time >= edge - 30e-6) & (time <= edge + 300e-6)
        shifted = (time[window] - edge) * 1e6
        for row, trace in enumerate(traces):
            panels[row][column].plot(shifted, trace[window])
            axes_grid(panels[row][column])
        panels[0][column].set_title(label, fontsize="medium")
        panels[2][column].set_xlabel("time from the en edge (us)")
    for row, name in enumerate(("en (V)", "vout (V)", "pgood (V)")):
        panels[row][0].set_ylabel(name)
    figure.suptitle(f"Wake-up at 10 mA, {corner}, extracted core", fontsize="medium")
    save(figure, out, "wakeup.png")


def plot_loadstep(runs, corner, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for esr in ("0.01", "0.5"):
        path = run_folder(runs("loadstep"), corner, esr=esr) / "loadstep_vout.txt"
        time, vout = read_wrdata(path, 1)
        window = [(each, value) for each, value in zip(time, vout) if 880e-6 <= each]
        if not window or time[-1] < 950e-6:
            raise PlotError(f"{path} does not reach past the step at 900 us")
        axes.plot([(each - 900e-6) * 1e6 for each, _ in window], [value for _, value in window],
                  label=f"ESR {esr} Ohm")
    axes.set_xlabel("time from the step (us)")
    axes.set_ylabel("vout (V)")
    axes.set_title(f"Load step 0.1 to 10 mA in 100 ns, {corner}, extracted core")
    axes_grid(axes)
    axes.legend()
    save(figure, out, "loadstep.png")


def rail_steps(time, vio, threshold=3.15):
    """Times at which the rail crosses the threshold upwards and then downwards."""
    rises = [each for each, before, after in zip(time[1:], vio, vio[1:]) if before < threshold <= after]
    falls = [each for each, before, after in zip(time[1:], vio, vio[1:]) if before >= threshold > after]
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise PlotError(f"the rail crosses {threshold} V {len(rises)} times upwards and {len(falls)} times "
                        "downwards, not once up and then once down")
    return rises[0], falls[0]


def plot_linestep(curves, corner, out):
    path = run_folder(Path(curves) / "spec" / "linestep", corner) / "linestep_vout.txt"
    time, vout, vio = read_wrdata(path, 2)
    rise, fall = rail_steps(time, vio)
    before = [value for each, value in zip(time, vout) if rise - 50e-6 <= each < rise]
    if not before or time[0] > rise - 50e-6:
        raise PlotError(f"{path} holds less than 50 us before the rising step")
    level = sum(before) / len(before)
    figure, (rail, output) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    rail.plot([each * 1e6 for each in time], vio, color="grey")
    output.plot([each * 1e6 for each in time], [(value - level) * 1e3 for value in vout])
    rail.set_ylabel("vio (V)")
    output.set_ylabel("vout change (mV)")
    output.set_xlabel("time (us)")
    rail.set_title(f"Line step 2.7 to 3.6 to 2.7 V in 1 us at 10 mA, {corner}, extracted core", fontsize="medium")
    for axes in (rail, output):
        axes_grid(axes)
    save(figure, out, "linestep.png")


def plot_drift(runs, corner, out):
    points = drift_points(run_folder(runs("drift"), corner))
    temperatures = [point[0] for point in points]
    if 27.0 not in temperatures:
        raise PlotError("the drift run holds no point at 27 C")
    middle = points[temperatures.index(27.0)]
    figure, axes = plt.subplots(figsize=SIZE)
    for index, label in ((1, f"VREF ({middle[1]:.4f} V at 27 C)"), (2, f"VOUT ({middle[2]:.4f} V at 27 C)")):
        axes.plot(temperatures, [(point[index] / middle[index] - 1) * 1e6 for point in points], "o-",
                  markersize=3, label=label)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("change from 27 C (ppm)")
    axes.set_title(f"Reference and output against temperature, no load, {corner}, extracted core",
                   fontsize="medium")
    axes_grid(axes)
    axes.legend()
    save(figure, out, "drift.png")


def plot_trim(runs, corner, out):
    readings = trim_readings(run_folder(runs("regulation"), corner))
    codes = list(range(LOWEST_CODE, HIGHEST_CODE + 1))
    vout8 = readings[DEFAULT_CODE]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(codes, [vout_for_code(code, vout8) for code in codes], "-", marker=".",
              label=f"law from {vout8:.4f} V at code {DEFAULT_CODE}")
    axes.plot(sorted(readings), [readings[code] for code in sorted(readings)], "o", fillstyle="none",
              markersize=8, label="trim search readings")
    axes.axhline(TARGET_V, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("trim code")
    axes.set_ylabel("vout (V)")
    axes.set_xticks(codes)
    axes.set_title(f"Output against trim code, 27 C, 3.3 V, 10 mA, {corner}, extracted core", fontsize="medium")
    axes_grid(axes)
    axes.legend()
    save(figure, out, "trim.png")


def plot_noise(runs, corner, model, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for load, label in ((0, "no load"), (0.01, "10 mA")):
        path = run_folder(runs("noise"), corner, iload=load) / "noise_density.txt"
        frequency, density = read_wrdata(path, 1)
        check_rising(path, frequency)
        axes.loglog(frequency, [value * 1e9 for value in density], label=f"transistors, {label}")
    if model is not None:
        path = model / "noise_density.txt"
        frequency, density = read_headed(path, ["frequency_hz", "model_nv_rthz"])
        check_rising(path, frequency)
        axes.loglog(frequency, density, "--", label="model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title(f"Output noise density, {corner}, extracted core")
    axes_grid(axes)
    axes.legend()
    save(figure, out, "noise.png")


def arguments(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from the runs' own output files.")
    parser.add_argument("--runs", default="build/signoff/plavr.sim.{bench}",
                        help="run folder holding spec/BENCH, with {bench} for the bench's name where each bench "
                             "has its own (default: the folders of 'make'), or one folder of 'signoff run'")
    parser.add_argument("--curves", default="build/curves/run", help="run folder of 'make curves'")
    parser.add_argument("--model", default="build/signoff/plavr.sim.model/spec/model/tt",
                        help="folder of the model bench's curve files; its curves are drawn only when it exists")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc", help="folder for the pictures")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    def runs(bench):
        return Path(options.runs.format(bench=bench)) / "spec" / bench

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    model = Path(options.model)
    if not model.is_dir():
        print(f"plot_datasheet: no model run in {model}, so psrr_model.png is not drawn and noise.png has no "
              "model curve", flush=True)
        model = None

    plot_psrr(runs, options.corner, out)
    if model is not None:
        plot_psrr_model(model, options.corner, out)
    plot_loop(runs, options.corner, out)
    plot_startup(runs, options.corner, out)
    plot_wakeup(runs, options.corner, out)
    plot_loadstep(runs, options.corner, out)
    plot_linestep(options.curves, options.corner, out)
    plot_drift(runs, options.corner, out)
    plot_trim(runs, options.corner, out)
    plot_noise(runs, options.corner, model, out)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plot_datasheet: {error}\nplot_datasheet: the curves come from the runs of 'make' and 'make curves'")
