"""Bench runner with a retaken start"""
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import ngspice_run  # noqa: E402
import started_deck  # noqa: E402
from ngspice_run import SimulationError  # noqa: E402
from fake_ngspice import fake_run_deck  # noqa: E402

DECK = "Title\n.include cells/plavr.spice\n.control\noptran 0 0 0 1.1u 3m 0\nop\n.endc\n.end\n"


def write_header(tmp_path, **params):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n" + "".join(f".param {name}={value}\n" for name, value in params.items()))
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* no cells beside the stand-in\n")
    return header, netlist


# A stand-in with 60 dB at DC and a high-pass path near 100 kHz
def test_psrr_standin(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header, netlist = write_header(tmp_path, vdd=3.3, esr=0.01, rout=1e-3, hp_gain=1, vref_level=0.8)
    print("running the psrr deck on the stand-in")
    values = started_deck.run(ROOT / "benches" / "psrr.sp", header, netlist, tmp_path,
                              CASES / "standin_static.spice")
    assert values["dc_db"] == pytest.approx(60.0, abs=0.1)
    assert values["f100k_db"] == pytest.approx(-20 * math.log10(abs(0.001 + 0.01j / (1 + 0.01j))),
                                               abs=0.2)


def test_psrr_standin_dead_core(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header, netlist = write_header(tmp_path, vdd=3.3, esr=0.01, rout=1e-3, hp_gain=1, vref_level=0.5)
    with pytest.raises(SimulationError):
        started_deck.run(ROOT / "benches" / "psrr.sp", header, netlist, tmp_path, CASES / "standin_static.spice")


# A stalled start is taken again at the next step, another failure is not
def fake_runs(monkeypatch, outcomes):
    return fake_run_deck(monkeypatch, started_deck, outcomes)


def start_steps_of(decks):
    return [started_deck.START_LINE.search(deck)[1] for deck in decks]


def test_retry_after_stall(tmp_path, monkeypatch):
    (tmp_path / "bench.sp").write_text(DECK)
    decks = fake_runs(monkeypatch, [("Error: Transient op failed, timestep too small\n", True),
                                    ("pm_deg = 5.7e+01\n", False)])
    values = started_deck.run(tmp_path / "bench.sp", "h", "n", tmp_path, "t")
    assert values == {"pm_deg": 57.0}
    assert start_steps_of(decks) == ["2e-07", "1e-07"]


def test_stall_at_every_step(tmp_path, monkeypatch):
    (tmp_path / "bench.sp").write_text(DECK)
    count = len(started_deck.start_tries(started_deck.start_steps(1.1e-6)))
    fake_runs(monkeypatch, [("Transient op failed\n", True)] * count)
    with pytest.raises(SimulationError, match="every"):
        started_deck.run(tmp_path / "bench.sp", "h", "n", tmp_path, "t")


def test_stall_at_every_step_on_klu_then_default_solver(tmp_path, monkeypatch):
    (tmp_path / "bench.sp").write_text(DECK)
    count = len(ngspice_run.KLU_STEPS)
    decks = fake_runs(monkeypatch, [("Transient op failed\n", True)] * count + [("pm_deg = 57\n", False)])
    assert started_deck.run(tmp_path / "bench.sp", "h", "n", tmp_path, "t") == {"pm_deg": 57.0}
    steps = start_steps_of(decks)
    assert steps[0] == "2e-07" and steps[-1] == "1.1e-06" and len(steps) == count + 1
    assert ".options sparse\n" in (tmp_path / "bench.sp").read_text()
    assert (tmp_path / f"bench.stalled{count}.log").is_file()


def test_last_start_on_first_order(tmp_path, monkeypatch):
    (tmp_path / "bench.sp").write_text(DECK)
    count = len(started_deck.start_tries(started_deck.start_steps(1.1e-6)))
    decks = fake_runs(monkeypatch, [("Transient op failed\n", True)] * (count - 1) + [("pm_deg = 57\n", False)])
    assert started_deck.run(tmp_path / "bench.sp", "h", "n", tmp_path, "t") == {"pm_deg": 57.0}
    assert start_steps_of(decks)[-1] == "1.1e-06"
    assert ".options sparse maxord=1" in (tmp_path / "bench.sp").read_text()


def test_newton_start_fails(tmp_path, monkeypatch):
    (tmp_path / "bench.sp").write_text(DECK)
    fake_runs(monkeypatch, [("starting gmin stepping\npm_deg = 57\n", False)])
    with pytest.raises(SimulationError):
        started_deck.run(tmp_path / "bench.sp", "h", "n", tmp_path, "t")


def test_figures_of_measure_lines():
    log = ("vout_v              =  1.196726e+00 from=  2.950000e-03 to=  3.000000e-03\n"
           "vout_peak_v         =  1.207000e+00 at=  1.100000e-04\n"
           "settle_us = 7.4e+01\n"
           "meas tran trelease when v(x)=0.5 fall=last failed!\n")
    assert started_deck.figures(log) == {"vout_v": 1.196726, "vout_peak_v": 1.207, "settle_us": 74.0}


def test_figures_refuse_other_lines():
    assert started_deck.figures("vout_v = 1.2 V\n", required=False) == {}
    with pytest.raises(SimulationError):
        started_deck.figures("nothing here\n")


# Deck editing
def test_deck_for_step():
    text = started_deck.deck_for_step(DECK, "/h.spice", "/n.spice", "/t.spice", 0.9e-6)
    assert ".include /h.spice\n.include /n.spice\n.include /t.spice" in text
    assert "optran 0 0 0 9e-07 3m 0" in text
    assert "cells/plavr.spice" not in text


BLOCKS_DECK = DECK.replace(".include cells/plavr.spice\n",
                          ".include cells/plavr.spice\n.include cells/divider.spice\n.include cells/bias.spice\n")


def test_deck_drops_its_own_blocks(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt divider a b\n.ends\n.SUBCKT Bias a b\n.ends\n")
    text = started_deck.deck_for_step(BLOCKS_DECK, "/h.spice", netlist, "/t.spice", 1e-6)
    assert "divider.spice" not in text and "bias.spice" not in text
    assert text.count(".include /t.spice") == 1


# Only the drawn block listed: the deck keeps the others, from the project's cells
def test_deck_keeps_blocks_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt divider a b\n.ends\n")
    text = started_deck.deck_for_step(BLOCKS_DECK, "/h.spice", netlist, "/t.spice", 1e-6)
    assert "divider.spice" not in text
    assert f".include {ROOT / 'cells' / 'bias.spice'}\n" in text


def test_deck_without_the_netlist(tmp_path):
    with pytest.raises(SimulationError):
        started_deck.deck_for_step(BLOCKS_DECK, "/h.spice", tmp_path / "missing.spice", "/t.spice", 1e-6)


@pytest.mark.parametrize("deck", [DECK.replace(".include cells/plavr.spice\n", ""),
                                  DECK.replace("optran 0 0 0 1.1u 3m 0\n", ""),
                                  DECK.replace("op\n", "optran 0 0 0 1u 3m 0\n")])
def test_deck_without_its_lines(deck):
    with pytest.raises(SimulationError):
        started_deck.deck_for_step(deck, "h", "n", "t", 1e-6)


def test_steps():
    assert started_deck.start_steps(1.1e-6)[:3] == [1.1e-6, 1e-6, 0.9e-6]
    assert len(started_deck.start_steps(1.1e-6)) == len(set(started_deck.start_steps(1.1e-6)))
    assert started_deck.parse_step("1.1u") == pytest.approx(1.1e-6)
    assert started_deck.parse_step("100n") == pytest.approx(1e-7)
    with pytest.raises(SimulationError):
        started_deck.parse_step("fast")


# Figures from the log
def test_figures():
    log = "No. of Data Rows : 1\nugf_hz              =  1.234e+05\npm_deg = 5.73e+01\nvref_v = .8\n"
    assert started_deck.figures(log) == {"ugf_hz": 1.234e5, "pm_deg": 57.3, "vref_v": 0.8}


def test_figures_disagree():
    with pytest.raises(SimulationError):
        started_deck.figures("pm_deg = 57\npm_deg = 58\n")


def test_no_figures():
    with pytest.raises(SimulationError):
        started_deck.figures("pm_deg = nan\nnothing here\n")


# Transient decks: a stall in the npn13G2 limiter is taken again with first-order integration
TRAN_DECK = "Title\n.include cells/plavr.spice\n.include cells/enable.spice\n.control\ntran 50n 1m 0 500n\n.endc\n.end\n"
STALL = ("doAnalyses: TRAN:  Timestep too small; time = 0.0005, timestep = 6.25e-19: trouble with "
         "xdut.xloops.xcore.x1:npn13g2_nx_vbic-instance q.xdut.xloops.xcore.x1.qnpn13g2\n")


def enable_netlist(tmp_path):
    """signoff's netlist of the transient deck's one block"""
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt enable a b\n.ends\n")
    return netlist


def test_deck_for_transient(tmp_path):
    netlist = enable_netlist(tmp_path)
    text = started_deck.deck_for_transient(TRAN_DECK, "/h.spice", netlist, "/t.spice", "maxord=1")
    assert f".include /h.spice\n.include {netlist}\n.include /t.spice\n.options maxord=1" in text
    assert "tran 50n 1m 0 500n" in text and "cells/" not in text
    plain = started_deck.deck_for_transient(TRAN_DECK, "/h.spice", netlist, "/t.spice")
    assert "tran 50n 1m 0 500n" in plain and ".options" not in plain


@pytest.mark.parametrize("deck", [TRAN_DECK.replace("tran 50n 1m 0 500n\n", ""),
                                  TRAN_DECK.replace("tran 50n 1m 0 500n\n", "tran 50n 1m 0 500n\ntran 1n 1u 0 1n\n"),
                                  TRAN_DECK.replace(".include cells/plavr.spice\n", "")])
def test_transient_deck_without_its_lines(deck):
    with pytest.raises(SimulationError):
        started_deck.deck_for_transient(deck, "h", "n", "t")


def fake_transients(monkeypatch, outcomes):
    return fake_run_deck(monkeypatch, started_deck, outcomes)


def test_stalled_transient_taken_again(tmp_path, monkeypatch):
    (tmp_path / "bench.sp").write_text(TRAN_DECK)
    decks = fake_transients(monkeypatch, [(STALL, True), ("settle_us = 75\n", False)])
    values = started_deck.run(tmp_path / "bench.sp", "h", enable_netlist(tmp_path), tmp_path, "t")
    assert values == {"settle_us": 75.0}
    assert ".options" not in decks[0] and ".options maxord=1" in decks[1]
    assert (tmp_path / "bench.stalled1.log").read_text() == STALL


def test_transient_stalled_every_way(tmp_path, monkeypatch):
    (tmp_path / "bench.sp").write_text(TRAN_DECK)
    fake_transients(monkeypatch, [(STALL, True)] * len(started_deck.TRANSIENT_OPTIONS))
    with pytest.raises(SimulationError, match="every"):
        started_deck.run(tmp_path / "bench.sp", "h", enable_netlist(tmp_path), tmp_path, "t")


def test_transient_taken_on_the_default_solver_last(tmp_path, monkeypatch):
    (tmp_path / "bench.sp").write_text(TRAN_DECK)
    decks = fake_transients(monkeypatch, [(STALL, True), (STALL, True), ("settle_us = 75\n", False)])
    assert started_deck.run(tmp_path / "bench.sp", "h", enable_netlist(tmp_path), tmp_path, "t") == {"settle_us": 75.0}
    assert ".options maxord=1" in decks[1] and ".options sparse" in decks[2]


# A failure other than a stall is never taken again, on a start or a transient
@pytest.mark.parametrize("deck, error, answer", [(DECK, "Error: bandgap core not running\n", "pm_deg = 57\n"),
                                                 (TRAN_DECK, "Error: unknown subcircuit\n", "settle_us = 75\n")])
def test_other_failure_not_taken_again(tmp_path, monkeypatch, deck, error, answer):
    (tmp_path / "bench.sp").write_text(deck)
    decks = fake_runs(monkeypatch, [(error, True), (answer, False)])
    with pytest.raises(SimulationError):
        started_deck.run(tmp_path / "bench.sp", "h", enable_netlist(tmp_path), tmp_path, "t")
    assert len(decks) == 1
