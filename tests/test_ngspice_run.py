"""ngspice runner and raw-file reader on decks with known answers"""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import ngspice_run  # noqa: E402
from ngspice_run import SimulationError  # noqa: E402


def run_case(tmp_path, case, filetype):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (CASES / case).read_text().replace(".control", f".control\nset filetype={filetype}")
    (tmp_path / case).write_text(deck)
    print(f"running {case} with a {filetype} raw file")
    return ngspice_run.run_deck(tmp_path / case, case)


# Transient, real data
@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_ramp(tmp_path, filetype):
    run_case(tmp_path, "raw_ramp.sp", filetype)
    vectors = ngspice_run.read_raw(tmp_path / "ramp.raw")
    time = vectors["time"]
    assert len(time) > 50
    assert vectors["v(ramp)"] == pytest.approx(time * 1e3, abs=1e-9)
    assert vectors["v(half)"] == pytest.approx(time * 500, abs=1e-9)


# AC, complex data: the pole at 1 kHz gives 0.707 and -45 degrees there
@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_rc_pole(tmp_path, filetype):
    run_case(tmp_path, "raw_rc_ac.sp", filetype)
    vectors = ngspice_run.read_raw(tmp_path / "rc.raw")
    frequency = vectors["frequency"].real
    out = ngspice_run.vector(vectors, "V(OUT)")
    at = int(np.argmin(abs(frequency - 1e3)))
    assert frequency[at] == pytest.approx(1e3, rel=1e-6)
    assert abs(out[at]) == pytest.approx(2 ** -0.5, rel=1e-3)
    assert np.degrees(np.angle(out[at])) == pytest.approx(-45, abs=0.1)
    assert abs(out[0]) == pytest.approx(1, abs=1e-3)


def test_garbled():
    with pytest.raises(SimulationError):
        ngspice_run.read_raw(CASES / "short_garbled.rawfile")


def test_truncated(tmp_path):
    data = (CASES / "short_garbled.rawfile").read_text().replace("\ttwo\n", "")
    (tmp_path / "cut.raw").write_text(data)
    with pytest.raises(SimulationError):
        ngspice_run.read_raw(tmp_path / "cut.raw")


def test_missing_raw(tmp_path):
    with pytest.raises(OSError):
        ngspice_run.read_raw(tmp_path / "none.raw")


def test_missing_vector(tmp_path):
    with pytest.raises(SimulationError):
        ngspice_run.vector({"v(a)": np.zeros(2)}, "v(b)")


# A deck with an error fails, whatever the exit code
def test_error_in_log(tmp_path):
    (tmp_path / "bad.sp").write_text("Unknown model\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        ngspice_run.run_deck(tmp_path / "bad.sp", "bad deck")


def test_log_check():
    ngspice_run.check_log("Note: all fine\nvout = 1.2\n", "clean")
    with pytest.raises(SimulationError):
        ngspice_run.check_log("doAnalyses: TRAN:  Timestep too small\n", "stalled")


# The simulator wraps its decks in the header and netlist
def test_simulator(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text(".param vdd=2\n")
    netlist.write_text(".subckt halver in out\nr1 in out 1k\nr2 out 0 1k\n.ends\n")
    simulator = ngspice_run.Simulator(header, netlist, tmp_path)
    body = "vin in 0 {vdd}\nx1 in out halver\n.control\nop\nwrite half.raw\n.endc"
    log, vectors = simulator.run("half", "halver", body, raw="half.raw")
    assert vectors["v(out)"][0] == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(SimulationError):
        simulator.run("none", "no raw", body.replace("write half.raw", ""), raw="none.raw")


# A started deck gets its optran line, with the start time asked for
def test_run_started(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text(".param vdd=2\n")
    netlist.write_text(".subckt halver in out\nr1 in out 1k\nr2 out 0 1k\nc1 out 0 1n\n.ends\n")
    simulator = ngspice_run.Simulator(header, netlist, tmp_path)
    body = "vin in 0 {vdd}\nx1 in out halver\n.control\n{start}\nop\nwrite started.raw\n.endc"
    log, vectors = simulator.run_started("started", "started halver", body, raw="started.raw", start_time=1e-4)
    assert "optran 0 0 0 1e-06 0.0001 0" in (tmp_path / "started.sp").read_text()
    assert vectors["v(out)"][0] == pytest.approx(1.0, rel=1e-6)


# A transient stalled in the npn13G2 limiter is taken again with first-order integration
STALL = "doAnalyses: TRAN:  Timestep too small; time = 4e-05, timestep = 6.25e-19: trouble with q.x.npn13g2_nx_vbic\n"


def fake_deck_runs(monkeypatch, outcomes):
    decks = []

    def run_deck(deck_path, what, timeout=None):
        decks.append(deck_path.read_text())
        log, failed = outcomes[len(decks) - 1]
        deck_path.with_suffix(".log").write_text(log)
        if failed:
            raise SimulationError(f"{what} failed")
        return log

    monkeypatch.setattr(ngspice_run, "run_deck", run_deck)
    return decks


def test_run_transient_retakes_a_stall(tmp_path, monkeypatch):
    decks = fake_deck_runs(monkeypatch, [(STALL, True), ("done\n", False)])
    simulator = ngspice_run.Simulator(tmp_path / "h", tmp_path / "n", tmp_path)
    log, _ = simulator.run_transient("trim", "Trim", "tran 1n 1u\n")
    assert log == "done\n"
    assert ".options" not in decks[0] and ".options maxord=1" in decks[1]
    assert (tmp_path / "trim.stalled1.log").read_text() == STALL


def test_run_transient_other_failure_and_second_stall(tmp_path, monkeypatch):
    simulator = ngspice_run.Simulator(tmp_path / "h", tmp_path / "n", tmp_path)
    decks = fake_deck_runs(monkeypatch, [("Error: unknown\n", True)])
    with pytest.raises(SimulationError):
        simulator.run_transient("trim", "Trim", "tran 1n 1u\n")
    assert len(decks) == 1
    count = len(ngspice_run.TRANSIENT_OPTIONS)
    decks = fake_deck_runs(monkeypatch, [(STALL, True)] * count)
    with pytest.raises(SimulationError, match="every way"):
        simulator.run_transient("trim", "Trim", "tran 1n 1u\n")
    assert len(decks) == count and ".options sparse" in decks[-1]
