# Regulation bench parsing and error figure

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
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


# Sweep transient

def staircase_vectors(vout_of=lambda vio, load: 1.2 + 0.001 * vio - load, bandgap=0.8, stop=None, ramp=None):
    """A sweep transient on a 0.5 us grid whose output sits at vout_of in each segment."""
    stop = stop if stop is not None else regulation.segment_ends()[-1]
    times = np.arange(0, stop + 1e-12, regulation.OUTPUT_STEP)
    vouts = np.zeros_like(times)
    start = 0.0
    for end, (vio, load) in zip(regulation.segment_ends(), regulation.SEGMENTS):
        vouts[(times > start) & (times <= end + 1e-12)] = vout_of(vio, load)
        start = end
    if ramp is not None:
        segment, slope = ramp
        end = regulation.segment_ends()[segment]
        window = (times > end - 2 * regulation.SETTLE_WINDOW) & (times <= end + 1e-12)
        vouts[window] += slope * (times[window] - end)
    return {"time": times, "v(vout)": vouts, regulation.BANDGAP_PROBE.lower(): np.full_like(times, bandgap)}


def test_segment_points_known_values():
    points = regulation.segment_points(staircase_vectors(), -40)
    assert len(points) == 6
    assert points[(-40.0, 2.7, 0.0)] == (pytest.approx(1.2027), pytest.approx(0.8))
    assert points[(-40.0, 3.6, 0.01)][0] == pytest.approx(1.2036 - 0.01)
    assert points[(-40.0, 3.3, 0.01)][0] == pytest.approx(1.2033 - 0.01)


@pytest.mark.parametrize("slope, fails", [(5.0, False), (20.0, True), (-20.0, True)])
def test_unsettled_segment_fails(slope, fails):
    # 5 V/s drifts 0.25 mV over the 50 us window, 20 V/s drifts 1 mV
    vectors = staircase_vectors(ramp=(3, slope))
    if fails:
        with pytest.raises(RegulationError, match="settled"):
            regulation.segment_points(vectors, 27)
    else:
        regulation.segment_points(vectors, 27)


def test_short_sweep_fails():
    with pytest.raises(RegulationError, match="does not reach"):
        regulation.segment_points(staircase_vectors(stop=regulation.segment_ends()[-1] - 0.2e-3), 85)


def test_sweep_without_probe_fails():
    vectors = staircase_vectors()
    del vectors[regulation.BANDGAP_PROBE.lower()]
    with pytest.raises(SimulationError):
        regulation.segment_points(vectors, 27)


def test_bandgap_absent_fails():
    points = regulation.segment_points(staircase_vectors(), 27)
    regulation.check_bandgap(points)
    points = regulation.segment_points(staircase_vectors(bandgap=0.02), 27)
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


def test_sweep_deck_visits_every_point():
    deck = simulator().deck("sweep", regulation.sweep_body(7, -40, "sweep.raw"))
    lines = deck.splitlines()
    assert lines[1] == ".include /h.spice" and lines.index(".temp -40") > 1 and lines.count(".temp -40") == 1
    # from zero to 3.6 V, down to 3.3 V at 2 ms and 2.7 V at 3 ms, up again at 5 and 6 ms
    assert ("vsupply supply 0 pwl(0 0 1e-05 3.6 0.002 3.6 0.00205 3.3 0.003 3.3 0.00305 2.7 "
            "0.005 2.7 0.00505 3.3 0.006 3.3 0.00605 3.6)") in lines
    # no load until 4 ms, then 10 mA, never released
    assert "vloadset loadset 0 pwl(0 0 1e-05 0 0.004 0 0.00401 0.01)" in lines
    assert "tran 5e-07 0.007" in lines and "write sweep.raw v(vout) v(xdut.xloops.vref)" in lines
    assert "etrim3 drive3 0 vout 0 0" in lines
    assert "nodeset" not in deck and "optran" not in deck and "seed" not in deck
    assert set(regulation.SEGMENTS) == {(vio, load) for vio in regulation.SWEEP_VIOS for load in regulation.SWEEP_LOADS}


# The sweep through the simulator
def bench(tmp_path):
    return regulation.TrimBench(simulator(tmp_path))


def test_sweep_takes_every_point(monkeypatch, tmp_path):
    runs = []

    def run_transient(self, name, title, body, raw=None):
        temp = float(body.splitlines()[0].split()[1])
        runs.append(temp)
        (tmp_path / raw).write_text("")
        return "", staircase_vectors(lambda vio, load: 1.2 + temp * 1e-4)
    monkeypatch.setattr(Simulator, "run_transient", run_transient)
    # the worst point is at 85 C: 1.2085 V, 0.708% high
    assert bench(tmp_path).sweep(8) == pytest.approx(0.7083, abs=1e-3)
    assert runs == [-40.0, 27.0, 85.0]
    assert not list(tmp_path.glob("*.raw"))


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
