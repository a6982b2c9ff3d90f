# Regulation bench parsing and error figure

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("regulation", ROOT / "scripts" / "regulation.py")
regulation = importlib.util.module_from_spec(spec)
spec.loader.exec_module(regulation)

RegulationError = regulation.RegulationError

RAW = """Title: * regulation trim transient, code 8
Date: Thu Jan  1 00:00:00  1970
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(vout)\tvoltage
\t2\tv(xdut.icopy)\tvoltage
\t3\tv(n.xdut.xm1.nsg13_hv_nmos#bi)\tvoltage
\t4\ti(vsupply)\tcurrent
Values:
 0\t3.400000e-04
\t1.201000e+00
\t6.000000e-01
\t1.000000e-01
\t-1.000000e-02
 1\t3.700000e-04
\t1.200500e+00
\t6.100000e-01
\t1.100000e-01
\t-1.100000e-02
 2\t4.000000e-04
\t1.200000e+00
\t6.200000e-01
\t1.200000e-01
\t-1.200000e-02
"""


def point_lines(vout_of=lambda temp, vio, load: 1.2, bandgap=0.8):
    lines = []
    for temp in regulation.SWEEP_TEMPS:
        for vio in regulation.SWEEP_VIOS:
            for load in regulation.SWEEP_LOADS:
                lines.append(f"point {temp} {vio} {load:g} {vout_of(temp, vio, load)} {bandgap}")
    return lines


# Raw file

def test_raw_file_known_values():
    names, kinds, rows = regulation.parse_raw(RAW)
    assert names[:3] == ["time", "v(vout)", "v(xdut.icopy)"]
    assert regulation.column(names, rows, "time") == [3.4e-4, 3.7e-4, 4.0e-4]
    assert regulation.column(names, rows, "v(vout)") == [1.201, 1.2005, 1.2]
    assert regulation.column(names, rows, "v(xdut.icopy)")[-1] == 0.62


def test_missing_column_fails():
    names, kinds, rows = regulation.parse_raw(RAW)
    with pytest.raises(RegulationError, match="lacks"):
        regulation.column(names, rows, "v(xdut.vref)")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("No. Points: 3", "No. Points: 4"),
    lambda text: text.replace("\t1.200500e+00", "\tabc"),
    lambda text: text.replace("\t1.200500e+00", "\tnan"),
    lambda text: text.replace(" 1\t3.700000e-04", " 2\t3.700000e-04"),
    lambda text: text.replace("\t2\tv(xdut.icopy)\tvoltage", "\t2\tv(xdut.icopy)"),
    lambda text: text.replace("Values:", "Data:"),
    lambda text: text[:len(text) // 2],
    lambda text: "",
])
def test_garbled_raw_file_fails(garble):
    with pytest.raises(RegulationError):
        regulation.parse_raw(garble(RAW))


# Operating points

def test_points_known_values():
    def vout_of(temp, vio, load):
        return 1.2 + 0.001 * temp / 85 + 0.0001 * vio - load
    points = regulation.parse_points("\n".join(["Circuit: x"] + point_lines(vout_of) + ["Note: done"]))
    assert len(points) == 18
    assert points[(85.0, 3.6, 0.01)][0] == pytest.approx(1.2 + 0.001 + 0.00036 - 0.01)
    assert points[(-40.0, 2.7, 0.0)][1] == 0.8


def test_missing_point_fails():
    lines = point_lines()
    with pytest.raises(RegulationError, match="missing"):
        regulation.parse_points("\n".join(lines[:-1]))


def test_duplicate_point_fails():
    lines = point_lines()
    with pytest.raises(RegulationError, match="twice"):
        regulation.parse_points("\n".join(lines + lines[:1]))


@pytest.mark.parametrize("bad", ["point 27 3.3 0.01 nan 0.6", "point 27 3.3 0.01 1.2", "point 27 3.3 0.01 abc 0.6",
                                 "point 27 3.3 0.01 1.2 0.6 7"])
def test_garbled_point_fails(bad):
    lines = [line for line in point_lines() if not line.startswith("point 27 3.3 0.01 ")] + [bad]
    with pytest.raises(RegulationError):
        regulation.parse_points("\n".join(lines))


def test_bandgap_absent_fails():
    points = regulation.parse_points("\n".join(point_lines()))
    regulation.check_bandgap(points)
    points[(85.0, 2.7, 0.0)] = (0.05, 0.02)
    with pytest.raises(RegulationError, match="bandgap"):
        regulation.check_bandgap(points)


# Error figure

def test_error_known_value_high_side_worst():
    # 1.224 V is 2.0% high, 1.19 V is 0.83% low
    assert regulation.error_pct([1.19, 1.224]) == pytest.approx(2.0, abs=1e-9)
    assert regulation.error_pct([1.224, 1.19]) == pytest.approx(2.0, abs=1e-9)


def test_error_known_value_low_side_worst():
    # 1.176 V is 2.0% low, 1.206 V is 0.5% high
    assert regulation.error_pct([1.176, 1.206]) == pytest.approx(2.0, abs=1e-9)
    assert regulation.error_pct([1.206, 1.176]) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("bad", [[], [1.2, None], [1.2, math.nan], [1.2, "1.2"], [math.inf]])
def test_garbled_error_input_fails(bad):
    with pytest.raises(RegulationError):
        regulation.error_pct(bad)


# Logs

@pytest.mark.parametrize("line", [
    "Error on line 13 or its substitute:",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-05",
    "Warning : Nodeset on non-existent node - bogus, ignored",
    "    Simulation interrupted due to error!",
    "Unable to find definition of model xdut.xr1:rmod_rhigh",
    "Error: Transient op failed, timestep too small",
    "Error: The operating point could not be simulated successfully.",
])
def test_log_errors_fail(line):
    with pytest.raises(RegulationError):
        regulation.check_log(f"Circuit: x\n{line}\nNote: done\n", "run")


@pytest.mark.parametrize("line", ["Note: Starting dynamic gmin stepping", "Note: Starting source stepping"])
def test_operating_points_from_newton_fail(line):
    text = f"Circuit: x\n{line}\npoint 27 3.3 0 1.2 0.6\n"
    regulation.check_log(text, "transient")
    with pytest.raises(RegulationError):
        regulation.check_log(text, "operating points", regulation.OTHER_START)


def test_clean_log_passes():
    regulation.check_log("Circuit: x\nDoing analysis at TEMP = 27\npoint 27 3.3 0 1.2 0.6\n", "run")


# Decks

def test_transient_deck_starts_from_zero():
    deck = regulation.transient_deck(Path("/h.spice"), Path("/n.spice"), Path("/p.spice"), 7, Path("/r.raw"))
    lines = deck.splitlines()
    assert lines[1] == ".include /h.spice"
    assert "uic" not in deck and ".ic" not in deck and "seed" not in deck
    assert "vsupply supply 0 pwl(0 0 1e-05 3.3)" in lines
    assert "set num_threads=1" in lines

    # Code 7 drives trim0 to trim2 at vout and trim3 low
    assert [line for line in lines if line.startswith("etrim")] == [
        "etrim0 drive0 0 vout 0 1", "etrim1 drive1 0 vout 0 1", "etrim2 drive2 0 vout 0 1", "etrim3 drive3 0 vout 0 0"]


def test_operating_deck_starts_from_own_transient():
    deck = regulation.operating_deck(Path("/h.spice"), Path("/n.spice"), Path("/p.spice"), 8)
    lines = deck.splitlines()
    # every sweep follows a reset, which drops the optran setting
    assert lines.count("    reset") == lines.count("    optran 0 0 0 1e-06 0.003 0") == 2
    assert ".nodeset" not in deck and "nodeset" not in deck
    assert "alterparam iload = $current" in deck
    assert "alterparam vdd = $rail" in deck
    assert "dc temp 27 85 5.8" in deck and "dc temp 27 -40 -6.7" in deck
    assert "etrim3 drive3 0 vout 0 1" in deck
    assert "seed" not in deck
