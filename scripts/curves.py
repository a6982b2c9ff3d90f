"""Curve runs outside CI"""
import sys

from extra_runs import ROOT, locked_corners, read_table, simulate, validate, write_config

OUT = ROOT / "build" / "curves"
ROWS = [
    {"name": "line_step", "figure": "linestep.deviation_mv", "stretch": True, "unit": "mV",
     "about": "Largest output deviation for a 2.7 to 3.6 to 2.7 V rail step in 1 us at 10 mA, reported"},
]


def main():
    config = write_config(OUT / "curves.toml", [locked_corners()["tt"]],
                          [{"name": "linestep", "deck": "benches/linestep.sp"}], ROWS)
    validate(config)
    print(f"wrote and validated {config.relative_to(ROOT)}")

    run = OUT / "run"
    code = simulate(config, ["linestep"], "tt", run, OUT / "sim.log")
    try:
        table = read_table(run / "spec" / "table.md")
    except (OSError, ValueError) as error:
        print(f"Error: no results ({error}), see {(OUT / 'sim.log').relative_to(ROOT)}")
        return 1
    failed = code != 0
    for row in table:
        print(f"{row['Row']}: {row['Worst']} {row['Unit']} at {row['Where']}, {row['Status']}")
        failed |= not row["Status"].startswith(("met", "measured"))
    print(f"curves: waveforms in {run.relative_to(ROOT)}/spec")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
