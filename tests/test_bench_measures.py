"""Bench measurements on stand-in circuits with known answers."""
import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")
BOLTZMANN = 1.380649e-23


def run_bench(bench, standin, tmp_path, **params):
    """Run a bench deck with its top level swapped for a stand-in, return its figures and log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    include = ".include cells/plavr.spice"
    assert include in deck, f"{bench}.sp does not include the top level"
    lines = [f".param {name}={value}" for name, value in {"vdd": 3.3, **params}.items()]
    deck = deck.replace(include, "\n".join([f".include {CASES / standin}", *lines]))
    # the stand-in replaces the blocks that a deck includes itself
    deck = re.sub(r"(?m)^\.include cells/\S+\.spice$", "", deck)
    path = tmp_path / f"{bench}.sp"
    path.write_text(deck)
    print(f"running {bench} on {standin} with {params}")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures, log


def two_pole_margin(gain, first, second, stage=lambda s: 1):
    """Phase margin of gain / ((1 + jf/first) (1 + jf/second)) stage(j 2 pi f), by bisection on |T| = 1."""
    def loop(frequency):
        return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second)) * stage(2j * math.pi * frequency)
    low, high = first, 100 * second
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low))), low


# start-up settling
@pytest.mark.parametrize("tramp", [1e-5, 1e-3])
def test_settling_from_zero(tmp_path, tramp):
    figures, log = run_bench("startup", "standin_settle.spice", tmp_path,
                             tramp=tramp, iload=0, t_start=tramp, v_start=0, vref_level=0.8,
                             t_release=tramp, v_final=1.2)
    assert figures["settle_us"] == pytest.approx(20 * math.log(50), rel=0.01)
    assert "Error" not in log


def test_settling_from_overshoot(tmp_path):
    figures, _ = run_bench("startup", "standin_settle.spice", tmp_path,
                           tramp=1e-5, iload=0, t_start=1e-5, v_start=1.32, vref_level=0.8,
                           t_release=1e-5, v_final=1.2)
    assert figures["settle_us"] == pytest.approx(20 * math.log(5), rel=0.01)
    assert figures["vout_peak_v"] == pytest.approx(1.32, abs=0.015)


def test_startup_fails_without_core(tmp_path):
    _, log = run_bench("startup", "standin_settle.spice", tmp_path,
                       tramp=1e-5, iload=0, t_start=1e-5, v_start=0, vref_level=0,
                       t_release=1e-5, v_final=1.2)
    assert "Error: bandgap core not running" in log


def test_startup_fails_without_release(tmp_path):
    figures, log = run_bench("startup", "standin_settle.spice", tmp_path,
                             tramp=1e-5, iload=0, t_start=1e-5, v_start=0, vref_level=0.8,
                             t_release=1, v_final=1.2)
    assert "Error: no release seen" in log


@pytest.mark.parametrize("v_final", [0.9, 1.3])
def test_startup_fails_outside_window(tmp_path, v_final):
    _, log = run_bench("startup", "standin_settle.spice", tmp_path,
                       tramp=1e-5, iload=0, t_start=1e-5, v_start=0, vref_level=0.8,
                       t_release=1e-5, v_final=v_final)
    assert "Error: final output outside 1.128 to 1.272 V" in log
    assert "Error: no release seen" not in log


# loop gain with the Tian probe, the regulation loop at three ESR values from one start
ESR_NAMES = {"10m": 0.01, "100m": 0.1, "500m": 0.5}


def esr_stage(kind, esr):
    """The stand-in's ESR stage: a divider, worst at the lowest ESR (1), or an integrator, worst at the highest (-1)."""
    capacitance, source = 1e-6, 1.0
    if kind == 1:
        return lambda s: (1 + s * capacitance * esr) / (1 + s * capacitance * (source + esr))
    return lambda s: 1 / (1 + s * capacitance * (source + esr))


def test_phase_margin(tmp_path):
    figures, _ = run_bench("loop", "standin_loop.spice", tmp_path,
                           iload=0, esr_stage=0, loop_sign=1, vref_level=0.8)
    margin, crossover = two_pole_margin(1000, 100, 1e5)
    for name in ESR_NAMES:
        assert figures[f"pm_deg_esr_{name}"] == pytest.approx(margin, abs=1.0)
        assert figures[f"ugf_hz_esr_{name}"] == pytest.approx(crossover, rel=0.03)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.0)


def test_bandgap_phase_margin(tmp_path):
    figures, _ = run_bench("bgloop", "standin_loop.spice", tmp_path,
                           iload=0, esr_stage=0, loop_sign=1, vref_level=0.8)
    margin, crossover = two_pole_margin(1000, 100, 3e5)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["ugf_hz"] == pytest.approx(crossover, rel=0.03)


@pytest.mark.parametrize("kind, worst", [(1, "10m"), (-1, "500m")])
def test_phase_margin_worst_over_esr(tmp_path, kind, worst):
    figures, _ = run_bench("loop", "standin_loop.spice", tmp_path,
                           iload=0, esr_stage=kind, loop_sign=1, vref_level=0.8)
    for name, esr in ESR_NAMES.items():
        margin, crossover = two_pole_margin(1000, 100, 1e5, esr_stage(kind, esr))
        assert figures[f"pm_deg_esr_{name}"] == pytest.approx(margin, abs=0.2)
        assert figures[f"ugf_hz_esr_{name}"] == pytest.approx(crossover, rel=0.01)
    others = [figures[f"pm_deg_esr_{name}"] for name in ESR_NAMES if name != worst]
    assert figures["pm_deg"] == figures[f"pm_deg_esr_{worst}"]
    assert figures["pm_deg"] < min(others) - 0.3


def test_phase_margin_of_positive_feedback_is_not_passed(tmp_path):
    figures, _ = run_bench("loop", "standin_loop.spice", tmp_path,
                           iload=0, esr_stage=0, loop_sign=-1, vref_level=0.8)
    assert figures.get("pm_deg", 0) < 50


# A right-half-plane first pole leads the phase above 0 deg at the crossover
@pytest.mark.parametrize("bench", ["loop", "bgloop"])
def test_phase_above_zero_is_not_a_margin(tmp_path, bench):
    standin = (CASES / "standin_loop.spice").read_text()
    for line in ("rpole1 n1 n2 1k", "rpole1_bg m1 m2 1k"):
        assert line in standin
        standin = standin.replace(line, line.replace(" 1k", " -1k"))
    (tmp_path / "standin_rhp.spice").write_text(standin)
    figures, log = run_bench(bench, tmp_path / "standin_rhp.spice", tmp_path,
                             iload=0, esr_stage=0, loop_sign=1, vref_level=0.8)
    assert "margin is undecided" in log
    assert "pm_deg" not in figures


def test_loop_fails_without_core(tmp_path):
    _, log = run_bench("loop", "standin_loop.spice", tmp_path,
                       iload=0, esr_stage=0, loop_sign=1, vref_level=0)
    assert "Error: bandgap core not running" in log


# supply rejection
def test_rejection(tmp_path):
    figures, _ = run_bench("psrr", "standin_static.spice", tmp_path,
                           esr=0.01, rout=1e-3, hp_gain=1, vref_level=0.8)
    assert figures["dc_db"] == pytest.approx(60.0, abs=0.1)
    expected = -20 * math.log10(abs(0.001 + 0.01j / (1 + 0.01j)))
    assert figures["f100k_db"] == pytest.approx(expected, abs=0.2)


# load step
def test_undershoot(tmp_path):
    figures, _ = run_bench("loadstep", "standin_static.spice", tmp_path,
                           esr=0.01, rout=2, hp_gain=0, vref_level=0.8)
    assert figures["undershoot_mv"] == pytest.approx(19.8, rel=0.01)


# quiescent current and output
def test_function(tmp_path):
    figures, _ = run_bench("function", "standin_static.spice", tmp_path,
                           iload=0.01, rout=1e-3, hp_gain=0, vref_level=0.8)
    assert figures["iq_ua"] == pytest.approx(40.0, abs=0.5)
    assert figures["vout_v"] == pytest.approx(1.2 - 0.01e-3, abs=1e-3)


# integrated output noise
def test_noise(tmp_path):
    figures, _ = run_bench("noise", "standin_static.spice", tmp_path,
                           iload=0, rout=1000, hp_gain=0, vref_level=0.8)
    corner = 1 / (2 * math.pi * 1000 * 1e-6)
    power = 4 * BOLTZMANN * 300.15 * 1000 * corner * (math.atan(1e5 / corner) - math.atan(10 / corner))
    assert figures["vn_uvrms"] == pytest.approx(math.sqrt(power) * 1e6, rel=0.03)


# line step, each edge from the level just before it
@pytest.mark.parametrize("up_gain,down_gain", [(1, 2), (2, 1)])
def test_line_step(tmp_path, up_gain, down_gain):
    figures, log = run_bench("linestep", "standin_linestep.spice", tmp_path,
                             up_gain=up_gain, down_gain=down_gain, vref_level=0.8)
    assert "Error" not in log, log
    edge = 15.915e-12 * 1e3 * 0.9e6 * 1e3
    assert figures["rise_mv"] == pytest.approx(0.9 + up_gain * edge, rel=0.01)
    assert figures["fall_mv"] == pytest.approx(0.9 + down_gain * edge, rel=0.01)
    assert figures["deviation_mv"] == pytest.approx(0.9 + 2 * edge, rel=0.01)


def test_line_step_fails_without_core(tmp_path):
    _, log = run_bench("linestep", "standin_linestep.spice", tmp_path, up_gain=1, down_gain=1, vref_level=0)
    assert "Error: bandgap core not running" in log
