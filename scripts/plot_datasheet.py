#!/usr/bin/env python3
"""Datasheet curves from the typical-corner runs of 'signoff sim'."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUNS = Path("build/signoff")
OUT = Path("doc")


def columns(path):
    """The columns of an ngspice wrdata file, where each vector repeats the scale."""
    if not path.is_file():
        sys.exit(f"plot_datasheet: missing {path}; run 'make' first")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        values = [[float(field) for field in row] for row in rows]
    except ValueError:
        sys.exit(f"plot_datasheet: {path} holds a line that is not numbers")
    if not values:
        sys.exit(f"plot_datasheet: {path} is empty")
    return list(zip(*values))


def run_file(bench, folder, name):
    return RUNS / f"plavr.sim.{bench}" / "spec" / bench / folder / name


def startup():
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for load, label in (("0", "no load"), ("0.01", "10 mA")):
        time, vout = columns(run_file("startup", f"tt_iload_{load}_tramp_1e-05", "startup_vout.txt"))[:2]
        axes.plot([t * 1e6 for t in time], vout, label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (V)")
    axes.set_xlim(0, 200)
    axes.set_title("Start-up, rail ramped to 3.3 V in 12 us, tt, extracted core")
    axes.grid(True)
    axes.legend()
    save(figure, "startup.png")


def loop():
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for load, label in (("0", "no load"), ("0.001", "1 mA"), ("0.01", "10 mA")):
        data = columns(run_file("loop", f"tt_esr_0.1_iload_{load}", "loop_gain.txt"))
        gain.semilogx(data[0], data[1], label=label)
        phase.semilogx(data[2], data[3], label=label)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Regulation loop gain, ESR 0.1 Ohm, tt, extracted core")
    for axes in (gain, phase):
        axes.grid(True, which="both")
    gain.legend()
    save(figure, "loop_gain.png")


def rejection():
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for esr in ("0.01", "0.5"):
        frequency, psrr = columns(run_file("psrr", f"tt_esr_{esr}", "psrr_db.txt"))[:2]
        axes.semilogx(frequency, psrr, label=f"ESR {esr} Ohm")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at 10 mA, tt, extracted core")
    axes.grid(True, which="both")
    axes.legend()
    save(figure, "psrr.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=80)
    plt.close(figure)
    print(f"plot_datasheet: wrote {OUT / name}")


if __name__ == "__main__":
    startup()
    loop()
    rejection()
