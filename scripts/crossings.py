"""Corner crossings run"""
import sys

from extra_runs import ROOT, locked_rows, project_config, read_table, rst_table, simulate, validate, write_config

OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "corner_crossings.rst"
CORNERS = [
    {"name": "ss_cold", "process": "ss", "vdd": 2.7, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 2.7, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "tt_passives_bcs", "process": "tt", "vdd": 3.6, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "wcs"},
    {"name": "tt_passives_wcs", "process": "tt", "vdd": 2.7, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "bcs"},
]

# shortest run of each block
SELECTION = {
    "function": {"iload": [0, 0.01]},
    "startup": {"tramp": [1e-5], "iload": [0, 0.01]},
    "loop": {"iload": [0, 0.01]},
    "bgloop": {"iload": [0, 0.01]},
    "drift": {},
}

# A static bench that loses its operating point can search for many minutes.
# The cap turns that into a failed run, so the record is made in bounded time.
STATIC_MINUTES = 5


def crossing_rows():
    """Return the binding rows of the chosen benches, narrowed to the chosen parameters."""
    rows = []
    for row in locked_rows():
        bench = row["figure"].split(".")[0]
        if bench not in SELECTION or "samples" in row or "corners" in row:
            continue
        at = {key: SELECTION[bench].get(key, values) for key, values in row.get("at", {}).items()}
        rows.append(dict(row, at=at) if at else dict(row))
    return rows


def failures(log):
    """Return the reason signoff gave for each row that was not met, from its log."""
    if not log.exists():
        return [f"no log ({log.name})"]
    reasons = []
    for line in log.read_text().splitlines():
        if line.startswith("row ") and not line.split(", ", 1)[-1].startswith(("met", "measured")):
            reason = line[4:].split("; see ")[0]
            if reason not in reasons:
                reasons.append(reason)
    return reasons


def document(results):
    blocks = []
    for corner, table in results:
        reasons = "".join(f"- {reason}\n" for reason in failures(OUT / f"{corner['name']}.log"))
        if table is None:
            blocks.append(f"{corner['name']}\n{'-' * len(corner['name'])}\n\nThe run gave no table, so every row "
                          "of this crossing counts as failed.\n")
            continue
        rows = [[row["Row"], row["Limit"], row["Worst"] + " " + row["Unit"], row["Where"], row["Status"]]
                for row in table]
        blocks.append(f"{corner['name']}\n{'-' * len(corner['name'])}\n\n"
                      f"{rst_table(['Row', 'Limit', 'Worst', 'Where', 'Status'], rows)}\n")
        if reasons:
            blocks.append(f"The rows not met at {corner['name']}, with the reason that the run gave:\n\n{reasons}")
    corners = [[corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C",
                corner["res"], corner["cap"], corner["hbt"]] for corner in CORNERS]
    benches = [[bench, ", ".join(f"{key} = {values}" for key, values in params.items()) or "as in CI"]
               for bench, params in SELECTION.items()]
    text = f"""Corner crossings
================

The CI corners move process, supply and temperature together. The crossings
below combine them the other way, as the specification's ranges allow, and
set the passive and bipolar corners against the MOS corner. Each block runs
its shortest bench once at each crossing, with the extracted bandgap core
and the other blocks as schematics, and is held to
the specification's rows. You repeat the runs with ``make crossings``.

+-----------------+-----------+
| Block           | Bench     |
+=================+===========+
| whole regulator | function  |
+-----------------+-----------+
| start-up        | startup   |
+-----------------+-----------+
| regulation loop | loop      |
+-----------------+-----------+
| bandgap         | bgloop,   |
|                 | drift     |
+-----------------+-----------+

{rst_table(["Corner", "MOS", "VIO", "Temperature", "Resistors", "Capacitors", "npn13G2"], corners)}

{rst_table(["Bench", "Parameters"], benches)}

A bench that gives no figure fails its rows. The static benches take their
operating point as they do in CI at the time of the run.

""" + "\n".join(blocks)
    DOC.write_text(text)


def main():
    benches = [dict(bench, minutes=STATIC_MINUTES) if bench["name"] in ("loop", "bgloop", "drift") else bench
               for bench in project_config()["bench"] if bench["name"] in SELECTION]
    config = write_config(OUT / "crossings.toml", CORNERS, benches, crossing_rows())
    validate(config)
    print(f"wrote and validated {config.relative_to(ROOT)}")

    results = []
    failed = False
    for corner in CORNERS:
        out = OUT / corner["name"]
        code = simulate(config, list(SELECTION), corner["name"], out, OUT / f"{corner['name']}.log")
        try:
            table = read_table(out / "spec" / "table.md")
        except (OSError, ValueError) as error:
            print(f"Error: {corner['name']} gave no table ({error})")
            table = None
        failed |= code != 0 or table is None or any(not row["Status"].startswith(("met", "measured"))
                                                    for row in table)
        results.append((corner, table))
        print(f"{corner['name']}: {'exit ' + str(code)}")
        for row in table or []:
            print(f"  {row['Row']}: {row['Worst']} {row['Unit']} at {row['Where']}, {row['Status']}")

    document(results)
    print(f"wrote {DOC.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
