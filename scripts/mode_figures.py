#!/usr/bin/env python3
"""Figures of the start-up, wake-up and power-down benches"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from short_stress import MeasureError, read_transient  # noqa: E402

BAND = 0.02
# pgood and en are judged against half the rail once the rail can drive the
# control logic
LOGIC_LEVEL = 0.5
VALID_VIO = 1.5
# output read this long after en falls
OFF_WINDOW = 5e-3
FINAL_WINDOW = 20e-6
OFF_CURRENT_WINDOW = 100e-6


def need(vectors, *names):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not in the rawfile")
    values = [np.asarray(vectors[name], dtype=float) for name in names]
    if any(not np.all(np.isfinite(value)) for value in values):
        raise MeasureError("a vector holds a value that is not finite")
    return values


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    first, second = signal[index], signal[index + 1]
    fraction = (level - first) / (second - first)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"no sample at {when * 1e6:.1f} us, the run covers "
                           f"{time[0] * 1e6:.1f} to {time[-1] * 1e6:.1f} us")
    return float(np.interp(when, time, signal))


def last_edge(time, signal, level, rising):
    edges = crossings(time, signal, level, rising)
    if not edges.size:
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge through {level:g} V")
    return float(edges[-1])


def final_value(time, vout, window=FINAL_WINDOW):
    if time[-1] - time[0] < window:
        raise MeasureError("the run is shorter than the final window")
    return float(np.mean(vout[time >= time[-1] - window]))


def settle_time(time, vout, start, band=BAND):
    """Time from start until vout stays within band of its final value."""
    final = final_value(time, vout)
    outside = (time >= start) & (np.abs(vout - final) > band * final)
    if not outside.any():
        return 0.0, final
    last = float(time[outside][-1])
    if last >= time[-1]:
        raise MeasureError("the output is still outside the band at the end of the run")
    return last - start, final


def releases(time, pgood, vio, start):
    """Times after start at which pgood goes high, as a fraction of the rail.

    pgood already high at start counts as a release at start.
    """
    ratio = pgood / np.maximum(vio, 1e-3)
    after = time >= start
    if not after.any():
        raise MeasureError("nothing recorded after the start")
    times = [float(edge) for edge in crossings(time, ratio, LOGIC_LEVEL, True) if edge > start]
    if value_at(time, ratio, start) > LOGIC_LEVEL:
        times.insert(0, float(start))
    return times


def release_figures(time, vout, pgood, vio, start, final):
    times = releases(time, pgood, vio, start)
    figures = {"pgood_releases": len(times)}
    if times:
        figures["pgood_fraction"] = value_at(time, vout, times[0]) / final
    return figures


def valid_start(time, vio):
    """First time the rail can drive the control logic."""
    above = np.flatnonzero(vio >= VALID_VIO)
    if not above.size:
        raise MeasureError(f"the rail never reaches {VALID_VIO:g} V")
    return float(time[above[0]])


def check_final(final):
    if not 1.128 <= final <= 1.272:
        raise MeasureError(f"the output ends at {final:.4f} V, outside 1.128 to 1.272 V")


# Figures of each bench

def startup_figures(vectors):
    time, vout, pgood, vio = need(vectors, "time", "v(vout)", "v(pgood)", "v(vio)")
    final = final_value(time, vout)
    check_final(final)
    return release_figures(time, vout, pgood, vio, valid_start(time, vio), final)


def wakeup_figures(vectors):
    time, vout, pgood, vio, en = need(vectors, "time", "v(vout)", "v(pgood)", "v(vio)", "v(en)")
    start = last_edge(time, en / np.maximum(vio, 1e-3), LOGIC_LEVEL, True)
    settle, final = settle_time(time, vout, start)
    check_final(final)
    figures = {"settle_us": settle * 1e6, "vout_peak_v": float(np.max(vout[time >= start]))}
    figures.update(release_figures(time, vout, pgood, vio, start, final))
    return figures


def powerdown_figures(vectors, delay=OFF_WINDOW):
    time, vout, pgood, vio, en, supply = need(vectors, "time", "v(vout)", "v(pgood)", "v(vio)", "v(en)",
                                              "i(vsupply)")
    off = last_edge(time, en / np.maximum(vio, 1e-3), LOGIC_LEVEL, False)
    if time[-1] < off + delay:
        raise MeasureError(f"the run ends {(time[-1] - off) * 1e3:.2f} ms after en falls, "
                           f"before {delay * 1e3:g} ms")
    late = time >= time[-1] - OFF_CURRENT_WINDOW
    if time[-1] - OFF_CURRENT_WINDOW < off + delay:
        raise MeasureError("the off-current window starts before the output has had its time")
    low = time >= off + 10e-6
    return {
        "vout_off_v": value_at(time, vout, off + delay),
        "ioff_ua": -float(np.mean(supply[late])) * 1e6,
        "pgood_off_v": float(np.max(pgood[low])),
    }


def modes_figures(vectors):
    """A start-up with en edges: the end state that en last asked for."""
    time, vout, pgood, vio, en = need(vectors, "time", "v(vout)", "v(pgood)", "v(vio)", "v(en)")
    level = en / np.maximum(vio, 1e-3)
    valid = valid_start(time, vio)
    figures = {"vout_max_v": float(np.max(vout))}
    if value_at(time, level, time[-1]) > LOGIC_LEVEL:
        rises = crossings(time, level, LOGIC_LEVEL, True)
        start = max(float(rises[-1]), valid) if rises.size else valid
        settle, final = settle_time(time, vout, start)
        check_final(final)
        figures["settle_us"] = settle * 1e6
        figures.update(release_figures(time, vout, pgood, vio, start, final))
    else:
        falls = crossings(time, level, LOGIC_LEVEL, False)
        start = max(float(falls[-1]), valid) if falls.size else valid
        figures["vout_end_v"] = float(vout[-1])
        figures["pgood_releases"] = len(releases(time, pgood, vio, start + 10e-6))
    return figures


def threshold_figures(vectors):
    """en at the pin where the enable block's output switches, once each way."""
    time, en, enl, vhi = need(vectors, "time", "v(en)", "v(xdut.xloops.enl)", "v(xdut.xloops.vhi)")
    level = enl / np.maximum(vhi, 1e-3)
    rises = crossings(time, level, LOGIC_LEVEL, True)
    falls = crossings(time, level, LOGIC_LEVEL, False)
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"enable switched on {len(rises)} and off {len(falls)} times, not once each")
    rise = value_at(time, en, float(rises[0]))
    fall = value_at(time, en, float(falls[0]))
    return {"rise_v": rise, "fall_v": fall, "hysteresis_v": rise - fall}


BENCHES = {
    "startup": startup_figures,
    "wakeup": wakeup_figures,
    "powerdown": powerdown_figures,
    "modes": modes_figures,
    "enable": threshold_figures,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: mode_figures.py {'|'.join(BENCHES)}")
        return 2
    bench = argv[1]
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{bench}.raw"
    print(f"reading {path}")
    try:
        figures = BENCHES[bench](read_transient(path))
    except (MeasureError, OSError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
