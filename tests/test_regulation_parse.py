# Regulation bench parsing and error figure

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("regulation", ROOT / "scripts" / "regulation.py")
regulation = importlib.util.module_from_spec(spec)
spec.loader.exec_module(regulation)

import ngspice_run  # noqa: E402
from ngspice_run import SimulationError, Simulator  # noqa: E402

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

def read(tmp_path, text):
    path = tmp_path / "trim.raw"
    path.write_text(text)
    return ngspice_run.read_raw(path)


def test_raw_file_known_values(tmp_path):
    vectors = read(tmp_path, RAW)
    assert list(vectors)[:3] == ["time", "v(vout)", "v(xdut.icopy)"]
    assert list(ngspice_run.vector(vectors, "time")) == [3.4e-4, 3.7e-4, 4.0e-4]
    assert list(ngspice_run.vector(vectors, "v(vout)")) == [1.201, 1.2005, 1.2]
    assert ngspice_run.vector(vectors, "v(xdut.icopy)")[-1] == 0.62


def test_missing_column_fails(tmp_path):
    vectors = read(tmp_path, RAW)
    with pytest.raises(SimulationError, match="lacks"):
        ngspice_run.vector(vectors, "v(xdut.vref)")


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
def test_garbled_raw_file_fails(tmp_path, garble):
    with pytest.raises(SimulationError):
        read(tmp_path, garble(RAW))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        ngspice_run.read_raw(tmp_path / "none.raw")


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
    with pytest.raises(SimulationError):
        ngspice_run.check_log(f"Circuit: x\n{line}\nNote: done\n", "run")


@pytest.mark.parametrize("line", ["Note: Starting dynamic gmin stepping", "Note: Starting source stepping"])
def test_operating_points_from_newton_fail(line):
    text = f"Circuit: x\n{line}\npoint 27 3.3 0 1.2 0.6\n"
    ngspice_run.check_log(text, "transient")
    with pytest.raises(SimulationError):
        ngspice_run.check_log(text, "operating points", ngspice_run.OTHER_START)


def test_clean_log_passes():
    ngspice_run.check_log("Circuit: x\nDoing analysis at TEMP = 27\npoint 27 3.3 0 1.2 0.6\n", "run")


# Decks

def simulator(folder=Path("/run")):
    return Simulator(Path("/h.spice"), Path("/n.spice"), folder, Path("/p.spice"))


def test_transient_deck_starts_from_zero():
    deck = simulator().deck("Regulation trim transient, code 7", regulation.transient_body(7, "trim_code07.raw"))
    lines = deck.splitlines()
    assert lines[1:4] == [".include /h.spice", ".include /n.spice", ".include /p.spice"]
    assert "uic" not in deck and ".ic" not in deck and "seed" not in deck
    assert "vsupply supply 0 pwl(0 0 1e-05 3.3)" in lines
    assert "set num_threads=1" in lines and "write trim_code07.raw" in lines

    # Code 7 drives trim0 to trim2 at vout and trim3 low
    assert [line for line in lines if line.startswith("etrim")] == [
        "etrim0 drive0 0 vout 0 1", "etrim1 drive1 0 vout 0 1", "etrim2 drive2 0 vout 0 1", "etrim3 drive3 0 vout 0 0"]


@pytest.mark.parametrize("temp, vio, load", [(-40, 2.7, 0.0), (85, 3.6, 0.01)])
def test_operating_deck_starts_from_own_transient(temp, vio, load):
    deck = simulator().deck("operating point", regulation.operating_body(8, temp, vio, load))
    lines = deck.splitlines()
    # the deck's temperature follows the header's
    assert lines[1] == ".include /h.spice" and lines.index(f".temp {temp}") > 1
    assert lines.count(f".temp {temp}") == 1 and "dc temp" not in deck
    assert f".param vdd={vio} iload={load:g}" in lines
    assert lines.count("{start}") == lines.count("op") == 1
    assert lines.index("{start}") < lines.index("op")
    assert f"echo point {temp} {vio} {load:g} $&output $&bandgap" in lines
    assert "nodeset" not in deck and "alterparam" not in deck and "reset" not in deck
    assert "etrim3 drive3 0 vout 0 1" in deck
    assert "seed" not in deck


# Retaking a failed start
START_FAILED = "Note: Transient op started\nError: Transient op failed, timestep too small\n"
POINT = "point 27 3.3 0 1.2 0.8\n"


def fake_runs(monkeypatch, outcomes):
    """Answer each run with the next log; a log that holds an error fails the run as ngspice would."""
    calls = []

    def run(deck_path, what, timeout=None):
        calls.append(deck_path.read_text())
        log = outcomes[len(calls) - 1]
        deck_path.with_suffix(".log").write_text(log)
        ngspice_run.check_log(log, what)
        return log
    monkeypatch.setattr(ngspice_run, "run_deck", run)
    # These cases are about the start by optran alone
    monkeypatch.setattr(ngspice_run, "settled_start", lambda *args: None)
    return calls


def bench(tmp_path):
    return regulation.TrimBench(simulator(tmp_path))


def test_failed_start_is_taken_again_at_the_next_step(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, [START_FAILED, START_FAILED, POINT])
    assert bench(tmp_path).operating_point(8, 27, 3.3, 0.0) == POINT
    steps = [line for call in calls for line in call.splitlines() if line.startswith("optran")]
    assert steps == ["optran 0 0 0 2e-07 0.003 0", "optran 0 0 0 1e-07 0.003 0", "optran 0 0 0 1.5e-07 0.003 0"]


def test_other_failures_are_not_taken_again(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["Error: no such command\n", POINT])
    with pytest.raises(SimulationError, match="no such command"):
        bench(tmp_path).operating_point(8, 27, 3.3, 0.0)
    assert len(calls) == 1


def test_start_that_fails_at_every_step_fails(monkeypatch, tmp_path):
    klu = len(ngspice_run.KLU_STEPS)
    count = klu + len(ngspice_run.START_STEPS) + 1
    calls = fake_runs(monkeypatch, [START_FAILED] * count)
    with pytest.raises(SimulationError, match="Transient op failed"):
        bench(tmp_path).operating_point(8, -40, 3.6, 0.01)
    assert len(calls) == len(ngspice_run.start_tries()) == count == 12
    assert ".options" not in calls[klu - 1] and ".options sparse\n" in calls[klu]
    assert "optran 0 0 0 1e-06 0.003 0" in calls[klu]
    assert ".options sparse maxord=1" in calls[-1]


def test_start_from_newton_is_not_accepted(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ["Note: Starting dynamic gmin stepping\n" + POINT])
    with pytest.raises(SimulationError):
        bench(tmp_path).operating_point(8, 27, 3.3, 0.0)


def test_sweep_takes_every_point(monkeypatch, tmp_path):
    def run(deck_path, what, timeout=None):
        point = next(line for line in deck_path.read_text().splitlines() if line.startswith("echo point"))
        temp, vio, load = point.split()[2:5]
        return f"point {temp} {vio} {load} {1.2 + float(temp) * 1e-4:.6f} 0.8\n"
    monkeypatch.setattr(ngspice_run, "run_deck", run)
    monkeypatch.setattr(ngspice_run, "settled_start", lambda *args: None)
    # the worst point is at 85 C: 1.2085 V, 0.708% high
    assert bench(tmp_path).sweep(8) == pytest.approx(0.7083, abs=1e-3)


# Trim transients through the simulator
def test_transient_reading(monkeypatch, tmp_path):
    def run(deck_path, what, timeout=None):
        (deck_path.parent / "trim_code08.raw").write_text(SETTLED_RAW)
        return "Note: done\n"
    monkeypatch.setattr(ngspice_run, "run_deck", run)
    assert bench(tmp_path).read_vout(8) == pytest.approx(1.2)
    assert (tmp_path / "trim_code08_vout.txt").read_text().splitlines()[-1] == "1.000000e-03 1.200000"
    assert not (tmp_path / "trim_code08.raw").exists()


def test_transient_without_raw_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice_run, "run_deck", lambda deck_path, what, timeout=None: "Note: done\n")
    with pytest.raises(SimulationError, match="wrote no"):
        bench(tmp_path).read_vout(8)


def test_transient_with_core_off_fails(monkeypatch, tmp_path):
    def run(deck_path, what, timeout=None):
        (deck_path.parent / "trim_code08.raw").write_text(SETTLED_RAW.replace("\t8.000000e-01", "\t1.000000e-01"))
        return "Note: done\n"
    monkeypatch.setattr(ngspice_run, "run_deck", run)
    with pytest.raises(RegulationError, match="bandgap"):
        bench(tmp_path).read_vout(8)


SETTLED_RAW = """Title: * regulation trim transient, code 8
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(vout)\tvoltage
\t2\tv(xdut.xloops.vref)\tvoltage
Values:
 0\t9.000000e-04
\t1.200000e+00
\t8.000000e-01
 1\t9.500000e-04
\t1.200000e+00
\t8.000000e-01
 2\t1.000000e-03
\t1.200000e+00
\t8.000000e-01
"""
