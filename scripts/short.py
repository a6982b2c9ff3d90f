"""Shorted-output run"""
import sys
from pathlib import Path

from extra_runs import ROOT, locked_corners, read_table, read_values, rst_table, simulate, validate, write_config

OUT = ROOT / "build" / "short"
DOC = ROOT / "doc" / "shorted_output.rst"
LOADS = [0, 0.01]
COLUMNS = [("ivio_peak_ma", "Peak VIO current (mA)"), ("ivio_settled_ma", "Settled VIO current (mA)"),
           ("pass_vsg_max_v", "Pass VSG (V)"), ("hv_vgs_max_v", "Largest hv VGS (V)"),
           ("hv_pair_max_v", "Largest hv pair (V)"), ("recovery_us", "Recovery to 2% (us)"),
           ("vout_peak_after_v", "Peak after release (V)")]
ROWS = [
    {"name": "short_current", "figure": "short.ivio_settled_ma", "min": 20, "max": 60, "unit": "mA",
     "about": "VIO current at the end of a 200 us hard short"},
    {"name": "short_pass_vsg", "figure": "short.pass_vsg_max_v", "max": 3.0, "unit": "V",
     "about": "Largest pass device VSG, before, during and after the short"},
    {"name": "short_hv_vgs", "figure": "short.hv_vgs_max_v", "max": 3.3, "unit": "V",
     "about": "Largest gate-source voltage of any sg13_hv device"},
    {"name": "short_hv_pair", "figure": "short.hv_pair_max_v", "max": 3.6, "unit": "V",
     "about": "Largest voltage between any two terminals of any sg13_hv device"},
    {"name": "short_peak_after", "figure": "short.vout_peak_after_v", "max": 1.26, "unit": "V",
     "about": "Peak output after the release, 5% above nominal at most"},
    {"name": "short_peak_current", "figure": "short.ivio_peak_ma", "stretch": True, "unit": "mA",
     "about": "Peak VIO current during the short, reported"},
    {"name": "short_recovery", "figure": "short.recovery_us", "stretch": True, "unit": "us",
     "about": "Time from the release to the output staying within 2%, reported"},
]


def corners():
    hot = dict(locked_corners()["ff_hot"])
    low = dict(hot, name="ff_hot_low", vdd=2.7)
    return [hot, low]


def worst_devices(folder):
    """Return the worst-device lines that the post script printed in each run folder."""
    notes = {}
    for log in sorted(folder.glob("spec/short/*/post.log")):
        lines = [line.split(None, 2)[1:] for line in log.read_text().splitlines() if line.startswith("worst ")]
        notes[log.parent.name] = {kind: detail for kind, detail in lines}
    return notes


def document(values, table, notes):
    by_where = {}
    for value in values:
        figure = value["row"]
        by_where.setdefault(value["where"], {})[figure] = value["value"]
    figure_rows = {row["name"]: row["figure"].split(".")[1] for row in ROWS}
    results = []
    for where, figures in sorted(by_where.items()):
        named = {figure_rows[row]: value for row, value in figures.items()}
        results.append([where] + [named.get(key, "no figure") for key, _ in COLUMNS])
    verdicts = [[row["Row"], row["Limit"], row["Worst"], row["Where"], row["Status"]] for row in table]
    stress = [[run, detail.get("pair", "none"), detail.get("gate", "none")] for run, detail in notes.items()]

    text = f"""Shorted output
==============

The current limit senses a 1/1000 copy of the pass device in an rhigh
resistor. Its main path is filtered at about 5 kHz, so the limit loop closed
on ea does not ring through the lag resistor. A second, unfiltered path trips
about 0.3 V higher on the same sense node and lifts ea as soon as the pass
current overshoots. This bounds the peak while the filtered path catches up.

The shorted-output run starts the regulator from zero at 10 mA and at no
load, shorts vout to ground through 10 mOhm from 500 to 700 us, closing and
opening the short over 1 us, and releases it. The runs are at ff_hot (ff,
3.6 V, 85 C, bcs passives) and at ff_hot_low (ff, 2.7 V, 85 C, bcs
passives), with the extracted bandgap core and the other blocks as
schematics. You repeat them with ``make short``.

The settled current is the mean VIO current over the last 10 us of the
short. The recovery time runs from the release until the output stays within
2% of its final value. The stress figures are the largest voltages over the
whole recorded run (400 us to 1.3 ms) of every sg13_hv device, the
gate-source voltage and the largest of its six terminal pairs.

Results
-------

{rst_table(["Run"] + [name for _, name in COLUMNS], results)}

Verdicts
--------

{rst_table(["Row", "Limit", "Worst", "Where", "Status"], verdicts)}

Worst devices
-------------

{rst_table(["Run", "Largest pair", "Largest VGS"], stress)}
"""
    DOC.write_text(text)


def main():
    config = write_config(OUT / "short.toml", corners(),
                          [{"name": "short", "deck": "benches/short.sp", "post": "python3 scripts/short_stress.py"}],
                          [dict(row, at={"iload": LOADS}) for row in ROWS])
    validate(config)
    print(f"wrote and validated {config.relative_to(ROOT)}")

    run = OUT / "run"
    code = simulate(config, ["short"], "ff_hot,ff_hot_low", run, OUT / "sim.log")
    try:
        values = read_values(run / "spec" / "values.csv")
        table = read_table(run / "spec" / "table.md")
    except (OSError, ValueError) as error:
        print(f"Error: no results ({error})")
        DOC.write_text(f"Shorted output\n==============\n\nThe last ``make short`` gave no results ({error}).\n")
        return 1
    document(values, table, worst_devices(run))
    print(f"wrote {DOC.relative_to(ROOT)}")
    failed = code != 0
    for row in table:
        print(f"{row['Row']}: {row['Worst']} at {row['Where']}, {row['Status']}")
        failed |= not row["Status"].startswith(("met", "measured"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
