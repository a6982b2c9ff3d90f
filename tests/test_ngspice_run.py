"""ngspice runner and raw-file reader on decks with known answers"""
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import ngspice_run  # noqa: E402
from ngspice_run import SimulationError  # noqa: E402
from fake_ngspice import fake_run_deck  # noqa: E402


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


def stand_in_simulator(tmp_path, vdd, cells):
    """A simulator on a header that sets vdd and a netlist of stand-in cells; fails without ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text(f".param vdd={vdd}\n")
    netlist.write_text(cells)
    return ngspice_run.Simulator(header, netlist, tmp_path)


# A started deck gets its optran line, with the start time asked for
def test_run_started(tmp_path):
    simulator = stand_in_simulator(tmp_path, vdd=2,
                                   cells=".subckt halver in out\nr1 in out 1k\nr2 out 0 1k\nc1 out 0 1n\n.ends\n")
    body = "vin in 0 {vdd}\nx1 in out halver\n.control\n{start}\nop\nwrite started.raw\n.endc"
    log, vectors = simulator.run_started("started", "started halver", body, raw="started.raw", start_time=1e-4)
    assert "optran 0 0 0 2e-07 0.0001 0" in (tmp_path / "started.sp").read_text()
    assert vectors["v(out)"][0] == pytest.approx(1.0, rel=1e-6)


# A transient stalled in the npn13G2 limiter is taken again with first-order integration
STALL = "doAnalyses: TRAN:  Timestep too small; time = 4e-05, timestep = 6.25e-19: trouble with q.x.npn13g2_nx_vbic\n"


def fake_deck_runs(monkeypatch, outcomes):
    return fake_run_deck(monkeypatch, ngspice_run, outcomes)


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


# The settled start: a transient from zero with the rail ramped, then Newton from its last point
STARTED = ("vsupply supply 0 dc {vdd} ac 1\nr1 supply vout 1k\nr2 vout 0 1k\n"
           ".control\nset num_threads=1\noption temp=40\nsave v(vout)\n{start}\nop\nwrite started.raw\n.endc")


def test_settling_deck():
    text = ngspice_run.settling_deck(STARTED, "{start}", 3e-3, "x_settle.raw")
    assert "vsupply supply 0 pwl(0 0 1e-05 {vdd})" in text and "ac 1" not in text
    assert "option temp=40" in text and "save" not in text and "{start}" not in text and "\nop\n" not in text
    assert "tran 5e-07 0.003 0.00299 1e-05\nwrite x_settle.raw\n.endc" in text


@pytest.mark.parametrize("deck", [STARTED.replace("vsupply", "vrail"),
                                  STARTED.replace("{start}\nop", "{start}\noption temp=85\nop"),
                                  STARTED.replace("{start}\nop", "{start}\nop\nalterparam vdd=3\nreset\nop")])
def test_no_settling_deck(deck):
    assert ngspice_run.settling_deck(deck, "{start}", 3e-3, "x.raw") is None


def test_nodesets_leave_inner_nodes_and_currents_out():
    vectors = {"time": np.array([0.0, 1.0]), "v(vout)": np.array([0.0, 1.25]), "i(vsupply)": np.array([0.0, -1e-3]),
               "v(n.x1.m1.nsg13_hv_pmos#si)": np.array([0.0, 2.0]), "v(x1.dt)": np.array([0.0, 0.5])}
    assert ngspice_run.nodesets(vectors) == ".nodeset v(vout)=1.25\n.nodeset v(x1.dt)=0.5\n"
    with pytest.raises(SimulationError):
        ngspice_run.nodesets({"time": np.array([0.0]), "i(vsupply)": np.array([1.0])})


def test_newton_deck():
    text = ngspice_run.newton_deck(STARTED, "{start}", "/run/x_nodesets.spice", 1.2)
    assert ".options sparse\n.include /run/x_nodesets.spice\n.control" in text
    assert ngspice_run.NEWTON_START + "\nop\nif abs(v(vout) - 1.2) > 0.005\n" in text
    assert text.index("Error: the operating point left") < text.index("write started.raw")


# A deck whose first ac reads its operating point from keepopinfo's plot
AC_STARTED = ("vsupply supply 0 dc {vdd} ac 1\nr1 supply vout 1k\nr2 vout 0 1k\nc1 vout 0 1n\n"
              ".control\nsave v(vout)\noption keepopinfo\n{start}\nac dec 2 1 1k\nlet level = op1.v(vout)\n"
              "print level\nac dec 2 1 1k\n.endc")


@pytest.mark.parametrize("analysis", ["ac dec 2 1 1k", "noise v(vout) vsupply dec 2 1 1k"])
def test_newton_deck_after_ac(analysis):
    deck = AC_STARTED.replace("{start}\nac dec 2 1 1k", "{start}\n" + analysis)
    text = ngspice_run.newton_deck(deck, "{start}", "/run/x_nodesets.spice", 1.2)
    assert analysis + "\nif abs(op1.v(vout) - 1.2) > 0.005\n" in text
    assert text.count("if abs(") == 1


@pytest.mark.parametrize("deck", [AC_STARTED.replace("option keepopinfo\n", ""),
                                  AC_STARTED.replace("option keepopinfo\n{start}\n", "{start}\noption keepopinfo\n")
                                  .replace("ac dec 2 1 1k\nlet", "tran 1u 1m\nlet"),
                                  STARTED.replace("\nop\n", "\nprint v(vout)\n")])
def test_newton_deck_without_a_level_to_check(deck):
    with pytest.raises(SimulationError):
        ngspice_run.newton_deck(deck, "{start}", "/run/x_nodesets.spice", 1.2)


def test_settled_start_refuses_a_deck_without_a_level(tmp_path):
    def settled(text, raw_name):
        return {"time": np.array([0.0, 1.0]), "v(vout)": np.array([0.0, 1.0])}
    with pytest.raises(SimulationError):
        ngspice_run.settled_start(STARTED.replace("\nop\n", "\nprint v(vout)\n"), "{start}", 3e-3, tmp_path, "x",
                                  settled, None)


def test_settled_start_falls_back(tmp_path):
    def failing(text, raw_name):
        raise SimulationError("stalled")
    assert ngspice_run.settled_start(STARTED, "{start}", 3e-3, tmp_path, "x", failing, None) is None

    def settled(text, raw_name):
        return {"time": np.array([0.0, 1.0]), "v(vout)": np.array([0.0, 1.0])}

    def newton_elsewhere(text):
        return "Note: Transient op started\n", "figures"
    assert ngspice_run.settled_start(STARTED, "{start}", 3e-3, tmp_path, "x", settled, newton_elsewhere) is None
    assert ngspice_run.settled_start(STARTED, "{start}", 3e-3, tmp_path, "x", settled,
                                     lambda text: ("done\n", "figures")) == "figures"
    assert (tmp_path / "x_nodesets.spice").read_text() == ".nodeset v(vout)=1\n"


def test_run_started_from_settled_transient(tmp_path):
    simulator = stand_in_simulator(tmp_path, vdd=3, cells="* no cells\n")
    body = ("vsupply supply 0 dc {vdd}\nr1 supply vout 2k\nr2 vout 0 1k\nc1 vout 0 1n\n"
            ".control\n{start}\nop\nwrite started.raw v(vout)\n.endc")
    log, vectors = simulator.run_started("started", "started divider", body, raw="started.raw", start_time=1e-4)
    assert ngspice_run.NEWTON_START in (tmp_path / "started.sp").read_text()
    assert "Transient op started" not in log
    assert vectors["v(vout)"][0] == pytest.approx(1.0, rel=1e-6)
    assert (tmp_path / "started_nodesets.spice").read_text().startswith(".nodeset v(supply)=3\n.nodeset v(vout)=1.0")


def test_run_started_ac_from_settled_transient(tmp_path):
    simulator = stand_in_simulator(tmp_path, vdd=3, cells="* no cells\n")
    log, _ = simulator.run_started("acstart", "started ac divider", AC_STARTED, start_time=1e-4)
    text = (tmp_path / "acstart.sp").read_text()
    assert ngspice_run.NEWTON_START in text and "if abs(op1.v(vout) - 1" in text
    assert "Transient op started" not in log
    assert re.search(r"level = 1\.(4999|5000)", log)


# A Newton that fails ends the deck: no stepping and no transient start after it
def test_newton_start_has_no_fallback(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "floating.sp"
    deck.write_text("floating node\nv1 a 0 1\nc1 a b 1p\n.control\n" + ngspice_run.NEWTON_START
                    + "\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        ngspice_run.run_deck(deck, "floating node")
    log = (tmp_path / "floating.log").read_text()
    assert "operating point could not be simulated" in log
    assert not ngspice_run.NOT_NEWTON.search(log)


# A start by optran goes through the KLU steps, then the default solver, then first order
START_FAILED = "Note: Transient op started\nError: Transient op failed, timestep too small\n"


def test_run_started_order_of_tries(tmp_path, monkeypatch):
    count = len(ngspice_run.start_tries())
    decks = fake_deck_runs(monkeypatch, [(START_FAILED, True)] * (count - 1) + [("point 1\n", False)])
    simulator = ngspice_run.Simulator(tmp_path / "h", tmp_path / "n", tmp_path)
    log, _ = simulator.run_started("x", "X", "r1 a 0 1k\n.control\n{start}\nop\n.endc")
    assert log == "point 1\n"
    steps = [line for deck in decks for line in deck.splitlines() if line.startswith("optran")]
    klu = len(ngspice_run.KLU_STEPS)
    assert steps[:2] == ["optran 0 0 0 2e-07 0.003 0", "optran 0 0 0 1e-07 0.003 0"]
    assert ".options" not in decks[klu - 1] and ".options sparse\n" in decks[klu]
    assert steps[klu] == "optran 0 0 0 1e-06 0.003 0" and ".options sparse maxord=1" in decks[-1]


def test_run_started_other_failure_not_taken_again(tmp_path, monkeypatch):
    decks = fake_deck_runs(monkeypatch, [("Error: no such command\n", True), ("point 1\n", False)])
    simulator = ngspice_run.Simulator(tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(SimulationError):
        simulator.run_started("x", "X", "r1 a 0 1k\n.control\n{start}\nop\n.endc")
    assert len(decks) == 1
