"""Drift bench on a stand-in with a known temperature coefficient"""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import drift  # noqa: E402
from ngspice_run import SimulationError  # noqa: E402


def run_standin(tmp_path, monkeypatch, vref_level):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header = tmp_path / "header.spice"
    header.write_text(f".temp 27\n.param vdd=3.3 rout=1e-3 hp_gain=0 vref_level={vref_level}\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* no cells beside the stand-in\n")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path / "run")):
        monkeypatch.setenv(name, str(path))
    print(f"running the drift bench on the stand-in, vref level {vref_level} V")
    drift.main(CASES / "standin_static.spice")


# 1 uA into 800 kOhm with tc1 = 100 ppm/C: the box over the mean
def test_standin_drift(tmp_path, monkeypatch, capsys):
    run_standin(tmp_path, monkeypatch, 0.8)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    mean_factor = 1 + 100e-6 * (sum(drift.TEMPS) / len(drift.TEMPS) - 27)
    assert float(figures["tc_ppm"]) == pytest.approx(100 / mean_factor, rel=1e-3)
    assert float(figures["points"]) == 12
    assert float(figures["vref_min_v"]) == pytest.approx(0.8 * (1 - 67 * 100e-6), rel=1e-4)
    points = (tmp_path / "run" / "drift_points.txt").read_text().splitlines()
    assert len(points) == 13 and points[0].startswith("#")
    assert float(points[1].split()[1]) == pytest.approx(0.8 * (1 - 67 * 100e-6), rel=1e-4)


def test_standin_without_core(tmp_path, monkeypatch):
    with pytest.raises(SimulationError, match="not running"):
        run_standin(tmp_path, monkeypatch, 0.5)


# Box method in both orders, and a falling reference
def test_box_known():
    rising = {-40: (0.99, 1.188), 27: (1.0, 1.2), 85: (1.01, 1.212)}
    tc, vout_tc, low = drift.box_drift(rising)
    assert tc == pytest.approx(0.02 / 125 * 1e6, rel=1e-9)
    assert vout_tc == pytest.approx(0.024 / 1.2 / 125 * 1e6, rel=1e-9)
    assert low == 0.99
    falling = {-40: (1.01, 1.2), 27: (1.0, 1.2), 85: (0.99, 1.2)}
    assert drift.box_drift(falling)[0] == pytest.approx(tc)
    assert drift.box_drift(falling)[1] == 0


def test_box_needs_two_points():
    with pytest.raises(SimulationError):
        drift.box_drift({27: (1.0, 1.2)})


# Garbled or missing point lines fail
@pytest.mark.parametrize("log", ["", "drift_point 27 0.8\n", "drift_point 27 nope 1.2\n",
                                 "drift_point 85 0.8 1.2\n", "drift_point 27 0.8 1.2\ndrift_point 27 0.8 1.2\n"])
def test_bad_point(log):
    with pytest.raises(SimulationError):
        drift.parse_point(log, 27)


def test_point():
    assert drift.parse_point("x\ndrift_point 27 0.8 1.2\n", 27) == (0.8, 1.2)


def test_missing_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError):
        drift.main()
