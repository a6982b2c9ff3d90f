"""Configurations and tables of the runs outside CI."""
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
import extra_runs  # noqa: E402


def test_read_table():
    rows = extra_runs.read_table(CASES / "crossing_table.md")
    assert [row["Status"] for row in rows] == ["met on the schematic", "missed on the schematic"]
    assert rows[1]["Worst"] == "42"
    assert rows[1]["Where"] == "ss_cold iload=0.01 esr=0.01"


def test_read_table_garbled(tmp_path):
    text = (CASES / "crossing_table.md").read_text().replace("| V | ss_cold iload=0 |", "| V |")
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(ValueError):
        extra_runs.read_table(tmp_path / "table.md")


def test_read_table_empty(tmp_path):
    (tmp_path / "table.md").write_text("no table here\n")
    with pytest.raises(ValueError):
        extra_runs.read_table(tmp_path / "table.md")


def test_read_values_garbled(tmp_path):
    (tmp_path / "values.csv").write_text("row,value\nshort_current,40\n")
    with pytest.raises(ValueError):
        extra_runs.read_values(tmp_path / "values.csv")


def test_rst_table():
    text = extra_runs.rst_table(["A", "Bench"], [["long cell", "x"]])
    assert text.splitlines() == ["+-----------+-------+", "| A         | Bench |", "+===========+=======+",
                                 "| long cell | x     |", "+-----------+-------+"]


def test_config_round_trip(tmp_path):
    corner = {"name": "c1", "process": "tt", "vdd": 2.7, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "wcs"}
    row = {"name": "r1", "figure": "loop.pm_deg", "min": 50, "unit": "deg", "at": {"iload": [0, 0.01]}}
    path = extra_runs.write_config(tmp_path / "c.toml", [corner], [{"name": "loop", "deck": "benches/loop.sp"}], [row])
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    assert config["corner"] == [corner]
    assert config["spec"] == [row]
    assert "include" not in config


def test_crossing_rows_narrowed():
    rows = {row["name"]: row for row in crossings.crossing_rows()}
    assert rows["startup_settle"]["at"] == {"tramp": [1e-5], "iload": [0, 0.01]}
    assert rows["phase_margin"]["at"] == {"iload": [0, 0.01]}
    assert rows["phase_margin"]["min"] == 50
    assert "startup_cold_mismatch" not in rows
    assert "regulation" not in rows
    assert not any(row["figure"].startswith("psrr.") for row in rows.values())


def test_crossing_failures():
    reasons = crossings.failures(CASES / "crossing_run.log")
    assert reasons == ["phase_margin, not measured: 2 of 2 runs gave no value: at c1 esr=0.01 iload=0, op failed",
                       "startup_settle, missed on the schematic: 230 us (at most 200) at c1 iload=0 tramp=1e-05"]


def test_crossing_failures_without_log(tmp_path):
    assert crossings.failures(tmp_path / "none.log") == ["no log (none.log)"]
