"""Runs outside CI"""
import csv
import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROJECT = ROOT / "signoff" / "plavr.toml"
JOBS = int(os.environ.get("JOBS", "2"))


def project_config():
    with open(PROJECT, "rb") as handle:
        return tomllib.load(handle)


def locked_rows():
    """Return the rows of the locked limits and of the project configuration."""
    config = project_config()
    with open(ROOT / config["include"], "rb") as handle:
        limits = tomllib.load(handle)
    return limits.get("spec", []) + config.get("spec", [])


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def write_config(path, corners, benches, rows):
    """Write a configuration of kind models with these corners, benches and rows, and no include."""
    config = project_config()
    lines = ['kind = "models"', 'kit = "ihp-sg13g2"', "",
             "[models]", f"no_liberty = {toml_value('the regulator is judged by its rows, outside CI')}", ""]
    for section in ("library", "spice"):
        lines.append(f"[{section}]")
        lines += [f"{key} = {toml_value(value)}" for key, value in config[section].items()]
        lines.append("")
    for table, entries in (("cell", config.get("cell", [])), ("corner", corners), ("bench", benches), ("spec", rows)):
        for entry in entries:
            lines.append(f"[[{table}]]")
            lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]
            lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def validate(config):
    result = subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"signoff validate {config} failed:\n{result.stdout}{result.stderr}")


def simulate(config, benches, corner, out, log):
    """Run signoff sim on the benches at one corner; return its exit code."""
    command = ["signoff", "sim", str(config), *benches, "--corner", corner, "-j", str(JOBS), "--out", str(out)]
    print("running", " ".join(command), flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return result.returncode


def read_table(path):
    """Return the rows of a markdown table as dictionaries keyed by its header."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise ValueError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: row with {len(cells)} cells under {len(header)} headings")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        if set(row) != {"row", "where", "value", "unit", "netlist"}:
            raise ValueError(f"{path}: unexpected columns {sorted(row)}")
    return rows


def rst_table(header, rows):
    """Return a grid table in reStructuredText."""
    cells = [[str(cell) for cell in row] for row in [header, *rows]]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    def line(row):
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |"
    text = [rule, line(cells[0]), rule.replace("-", "=")]
    for row in cells[1:]:
        text += [line(row), rule]
    return "\n".join(text)


def locked_corners():
    config = project_config()
    with open(ROOT / config["include"], "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}
