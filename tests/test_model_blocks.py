# Block decks of the model bench, and its refusals of missing or garbled results

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import model_blocks  # noqa: E402
from model.psrr import FREQUENCIES  # noqa: E402
from model_blocks import BlockRuns, SimulationError, TopLevel  # noqa: E402


def top_level():
    return TopLevel(model_blocks.TOP_LEVEL.read_text(), model_blocks.PSRR_DECK.read_text())


def running_levels(top, vref=0.8):
    levels = {net: 1.0 for net in top.probes}
    levels.update({"vref": vref, "0": 0.0})
    return levels


def write_op_raw(path, values):
    lines = ["Title: * operating point", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(values)]
    lines += ["Values:", f" 0\t{list(values.values())[0]:.9e}"]
    lines += [f"\t{value:.9e}" for value in list(values.values())[1:]]
    path.write_text("\n".join(lines) + "\n")


class FakeSimulator:
    """Stands in for ngspice: each run leaves the files that a test gives it."""

    def __init__(self, folder, results):
        self.folder = Path(folder)
        self.results = results
        self.bodies = {}

    def run(self, name, title, body, raw=None):
        self.bodies[name] = body
        return "", self.results[name](self.folder, name)

    run_started = run


def ac_result(ratio=0.01, frequency=FREQUENCIES):
    def result(folder, name):
        return {"frequency": frequency + 0j, "v(vout)": np.full(frequency.shape, ratio + 0j),
                "v(vio)": np.ones(frequency.shape, dtype=complex)}
    return result


def regulator_result(probes, vref=0.8, frequency=FREQUENCIES):
    def result(folder, name):
        values = {probe: 1.0 for probe in probes.values()}
        values[probes["vref"]] = vref
        write_op_raw(folder / f"{name}_op.raw", values)
        return ac_result(frequency=frequency)(folder, name)
    return result


# Names and cuts on the real top level
def test_probes():
    top = top_level()
    assert top.probes["vio"] == "v(vio)"
    assert top.probes["ea"] == "v(xdut.ea)"
    assert top.probes["tail"] == "v(xdut.xloops.tail)"
    assert "0" not in top.probes and "vss" not in top.probes and "ea_buf" not in top.probes


def test_pass_group():
    top = top_level()
    text = top.group(model_blocks.PASS_BLOCKS, running_levels(top))
    print(text)
    assert "xpass vio pgate vout pass_device" in text
    assert "xwpgate pgate 0 cparasitic c=40f" in text
    for net in ("vio", "pgate", "vout"):
        assert f"vport_{net} {net} 0 dc 1 ac 0" in text
    assert text.count("vport_") == 3


def test_forward_group_servo():
    top = top_level()
    text = top.group(model_blocks.FORWARD_BLOCKS, running_levels(top), free=(model_blocks.START_REFERENCE, "hold"),
                     servo=("fb", "ea"))
    assert "xamp vio vref_f fb tail ea lag enh 0 error_amp" in text
    assert "xbuffer vio ea pgate buf enh 0 buffer" in text
    assert "vport_enh enh 0" in text and "vport_pr " not in text and "vport_hold" not in text
    assert "vport_fb fb_set 0 dc 1 ac 0" in text
    assert "eservo fb fb_set servo_slow 0 1" in text
    assert "vport_fb fb 0" not in text and "vport_ea" not in text and "vport_pgate" not in text
    assert "vport_vref vref 0" in text


def test_reference_group_free_filter():
    top = top_level()
    text = top.group(model_blocks.REFERENCE_BLOCKS, running_levels(top),
                     free=("vref_f", model_blocks.START_REFERENCE, *model_blocks.SENSED_BY_POWER_GOOD))
    assert "vport_vref_f" not in text and "vport_vref " not in text and "vport_pr " not in text
    assert "vport_icopy" not in text and "vport_hold" not in text and "vport_enl enl 0" in text
    assert "vport_pgate pgate 0" in text and "vport_vout vout 0" in text


def test_group_refuses():
    top = top_level()
    with pytest.raises(SimulationError):
        top.group(("xnothing",), running_levels(top))
    levels = running_levels(top)
    del levels["pgate"]
    with pytest.raises(SimulationError):
        top.group(model_blocks.PASS_BLOCKS, levels)
    with pytest.raises(SimulationError):
        TopLevel(".subckt plavr vio vout vss\n.ends\n", model_blocks.PSRR_DECK.read_text())


def test_regulator_circuit():
    text = model_blocks.regulator_circuit(model_blocks.PSRR_DECK.read_text(), 0.5)
    assert text.startswith(".param esr=0.5")
    assert "rload vout 0 120" in text and "rsupply supply vio 0.5" in text
    assert ".include" not in text and ".control" not in text
    with pytest.raises(SimulationError):
        model_blocks.regulator_circuit("title\nr1 a 0 1\n.end\n", 0.5)


def test_regulator_circuit_at_load():
    text = model_blocks.regulator_circuit(model_blocks.PSRR_DECK.read_text(), 0.01, 0.0)
    assert "iload vout 0 dc 0\n" in text and "rload" not in text
    text = model_blocks.regulator_circuit(model_blocks.PSRR_DECK.read_text(), 0.01, 5e-3)
    assert "iload vout 0 dc 0.005\n" in text
    assert "rsupply supply vio 0.5" in text and "cout vout esr 1u" in text


@pytest.mark.parametrize("circuit", [
    "title\nrsupply supply vio 0.5\n.control\n.endc\n",
    "title\nrload vout 0 120\nRLOAD vout 0 240\n.control\n.endc\n",
    "title\nrload vout\n.control\n.endc\n",
])
def test_regulator_circuit_load_refused(circuit):
    with pytest.raises(SimulationError):
        model_blocks.regulator_circuit(circuit, 0.01, 0.0)


def output_result(vref_probe, vout=1.2009, vref=0.8):
    def result(folder, name):
        return {"v(vout)": np.array([vout]), vref_probe: np.array([vref])}
    return result


def test_output_at_load(tmp_path):
    runs = BlockRuns(FakeSimulator(tmp_path, {}))
    runs.simulator.results["regulator_load_0ma"] = output_result(runs.top.probes["vref"])
    assert runs.output(0.0, 0.01) == pytest.approx(1.2009, rel=1e-12)
    body = runs.simulator.bodies["regulator_load_0ma"]
    assert "{start}" in body and "iload vout 0 dc 0\n" in body and "rload" not in body
    assert "write regulator_load_0ma.raw v(vout) v(xdut.xloops.vref)" in body


def test_output_at_load_refused(tmp_path):
    runs = BlockRuns(FakeSimulator(tmp_path, {}))
    runs.simulator.results["regulator_load_0ma"] = output_result(runs.top.probes["vref"], vref=0.1)
    with pytest.raises(SimulationError, match="not running"):
        runs.output(0.0, 0.01)
    runs.simulator.results["regulator_load_0ma"] = output_result("v(elsewhere)")
    with pytest.raises(SimulationError, match="lacks"):
        runs.output(0.0, 0.01)


# Results of the runs
def test_regulator_levels(tmp_path):
    runs = BlockRuns(FakeSimulator(tmp_path, {}))
    runs.simulator.results["regulator_esr_0.01"] = regulator_result(runs.top.probes)
    frequency, ratio = runs.regulator(0.01)
    assert ratio == pytest.approx(np.full(FREQUENCIES.shape, 0.01))
    assert runs.levels["vref"] == pytest.approx(0.8) and runs.levels["0"] == 0
    assert "{start}" in runs.simulator.bodies["regulator_esr_0.01"]


def test_regulator_core_off(tmp_path):
    runs = BlockRuns(FakeSimulator(tmp_path, {}))
    runs.simulator.results["regulator_esr_0.01"] = regulator_result(runs.top.probes, vref=0.1)
    with pytest.raises(SimulationError, match="not running"):
        runs.regulator(0.01)


def test_regulator_other_sweep(tmp_path):
    runs = BlockRuns(FakeSimulator(tmp_path, {}))
    runs.simulator.results["regulator_esr_0.01"] = regulator_result(runs.top.probes,
                                                                    frequency=np.logspace(0, 6, 61))
    with pytest.raises(SimulationError, match="frequencies"):
        runs.regulator(0.01)


def test_missing_op_raw(tmp_path):
    runs = BlockRuns(FakeSimulator(tmp_path, {"regulator_esr_0.01": ac_result()}))
    with pytest.raises(SimulationError, match="wrote no"):
        runs.regulator(0.01)


def test_garbled_op_raw(tmp_path):
    def garbled(folder, name):
        shutil.copy(CASES / "model_op_garbled.rawfile", folder / f"{name}_op.raw")
        return ac_result()(folder, name)
    runs = BlockRuns(FakeSimulator(tmp_path, {"regulator_esr_0.01": garbled}))
    with pytest.raises(SimulationError, match="garbled"):
        runs.regulator(0.01)


def test_block_left_operating_point(tmp_path):
    runs = BlockRuns(FakeSimulator(tmp_path, {}))
    runs.levels = running_levels(runs.top)

    def divider(folder, name):
        write_op_raw(folder / f"{name}_op.raw", {"v(fb)": 1.01})
        return {"frequency": FREQUENCIES + 0j}
    runs.simulator.results["divider"] = divider
    with pytest.raises(SimulationError, match="operating point"):
        runs.divider()


def test_block_lacks_curve(tmp_path):
    runs = BlockRuns(FakeSimulator(tmp_path, {}))
    runs.levels = running_levels(runs.top)

    def divider(folder, name):
        write_op_raw(folder / f"{name}_op.raw", {"v(fb)": 1.0})
        return {"frequency": FREQUENCIES + 0j, "v(fb)": np.full(FREQUENCIES.shape, 0.6 + 0j)}
    runs.simulator.results["divider"] = divider
    with pytest.raises(SimulationError, match="lacks"):
        runs.divider()


def test_parameters_need_levels(tmp_path):
    with pytest.raises(SimulationError):
        BlockRuns(FakeSimulator(tmp_path, {})).parameters()


# The bench fails with a message when it cannot run
def test_bench_without_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_bench_with_failing_simulation(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(CASES / "model_bad_header.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "failed" in result.stderr
    assert "psrr_error_db" not in result.stdout
