# Error budget terms, sums and the block-run figures behind them

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import budget  # noqa: E402
from model.budget import BudgetError  # noqa: E402
import model_references  # noqa: E402
import regulation  # noqa: E402
from ngspice_run import SimulationError  # noqa: E402

VREF_F = 0.8
BETA = 2 / 3


def alternating_samples(spread_at_85, spread_at_cold=0.0):
    """Eight offset curves whose move from 27 C alternates in sign."""
    samples = []
    for index in range(8):
        sign = 1 if index % 2 == 0 else -1
        samples.append({-40.0: 0.5e-3 + sign * spread_at_cold, 27.0: 0.5e-3, 85.0: 0.5e-3 + sign * spread_at_85})
    return samples


# Reference drift

def test_reference_drift_cold_end_worst():
    print("reference 0.1% high at -40 C, 0.05% low at 85 C")
    assert budget.reference_drift_pct({-40: 0.8008, 0: 0.8002, 27: 0.8, 85: 0.7996}) == pytest.approx(0.1, rel=1e-6)


def test_reference_drift_hot_end_worst():
    assert budget.reference_drift_pct({-40: 0.7996, 27: 0.8, 85: 0.8008}) == pytest.approx(0.1, rel=1e-6)


def test_reference_drift_keeps_sign():
    assert budget.reference_drift_pct({-40: 0.7992, 27: 0.8, 85: 0.8004}) == pytest.approx(-0.1, rel=1e-6)


def test_reference_drift_interior_worst():
    # A bow whose largest departure lies inside the range
    assert budget.reference_drift_pct({-40: 0.8, 27: 0.8, 60: 0.8016, 85: 0.8}) == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("points", [
    {-40: 0.8, 85: 0.8},
    {27: 0.8, 85: 0.8},
    {-40: 0.8, 27: 0.8},
    {-40: 0.8, 27: 0.8, 85: float("nan")},
    {-40: 0.8, 27: 0.8, 85: "0.8"},
    {-40: 0.8, 27: 0.8, 85: 0.8, 125: 0.8},
    {},
    None,
])
def test_reference_drift_bad_curve(points):
    with pytest.raises(BudgetError):
        budget.reference_drift_pct(points)


def seeded_references(move_at_85, move_at_cold=0.0):
    """Eight reference curves, each from its own 27 C level, whose moves alternate in sign."""
    samples = []
    for index in range(8):
        sign = 1 if index % 2 == 0 else -1
        level = 0.8 + 0.008 * sign
        samples.append({-40.0: level * (1 + sign * move_at_cold), 27.0: level, 85.0: level * (1 + sign * move_at_85)})
    return samples


def test_reference_mismatch():
    print("moves of +-0.1% from each sample's own 27 C level")
    expected = 3 * 0.001 * math.sqrt(8 / 7) * 100
    assert budget.reference_mismatch_pct(seeded_references(0.001)) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.32071, rel=1e-4)


@pytest.mark.parametrize("hot, cold", [(0.001, 0.0005), (0.0005, 0.001)])
def test_reference_mismatch_worst_temperature(hot, cold):
    assert budget.reference_mismatch_pct(seeded_references(hot, cold)) == pytest.approx(0.32071, rel=1e-4)


def test_reference_mismatch_bad_samples():
    with pytest.raises(BudgetError):
        budget.reference_mismatch_pct(seeded_references(0.001)[:1])
    garbled = seeded_references(0.001)
    del garbled[2][85.0]
    with pytest.raises(BudgetError):
        budget.reference_mismatch_pct(garbled)


# Amplifier offset

def test_offset_drift_sign():
    print("offset 1 mV higher at 85 C lowers the output by 1 mV / 0.8 V")
    offset = {-40: 0.2e-3, 27: 0.0, 85: 1e-3}
    assert budget.offset_drift_pct(offset, VREF_F) == pytest.approx(-0.125, rel=1e-6)


def test_offset_drift_cold_worst():
    offset = {-40: -1e-3, 27: 0.0, 85: 0.2e-3}
    assert budget.offset_drift_pct(offset, VREF_F) == pytest.approx(0.125, rel=1e-6)


def test_offset_mismatch_known_spread():
    # Moves of +-1 mV over eight samples: sample deviation sqrt(8 / 7) mV, three of them over 0.8 V
    expected = 3 * math.sqrt(8 / 7) * 1e-3 / VREF_F * 100
    assert budget.offset_mismatch_pct(alternating_samples(1e-3), VREF_F) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.40089, rel=1e-4)


def test_offset_mismatch_picks_worst_temperature():
    hot = budget.offset_mismatch_pct(alternating_samples(1e-3, 0.5e-3), VREF_F)
    cold = budget.offset_mismatch_pct(alternating_samples(0.5e-3, 1e-3), VREF_F)
    assert hot == pytest.approx(cold, rel=1e-9)
    assert hot == pytest.approx(0.40089, rel=1e-4)


def test_offset_mismatch_ignores_common_move():
    samples = alternating_samples(1e-3)
    for sample in samples:
        sample[85.0] += 5e-3
    assert budget.offset_mismatch_pct(samples, VREF_F) == pytest.approx(0.40089, rel=1e-4)


def test_offset_mismatch_bad_samples():
    with pytest.raises(BudgetError):
        budget.offset_mismatch_pct(alternating_samples(1e-3)[:1], VREF_F)
    uneven = alternating_samples(1e-3)
    uneven[3] = {**uneven[3], 0.0: 0.5e-3}
    with pytest.raises(BudgetError):
        budget.offset_mismatch_pct(uneven, VREF_F)
    garbled = alternating_samples(1e-3)
    garbled[5][85.0] = float("inf")
    with pytest.raises(BudgetError):
        budget.offset_mismatch_pct(garbled, VREF_F)


# Divider, trim, line and load

def test_divider_drift():
    print("ratio 0.1% low at 85 C raises the output by 1 / 0.999")
    ratio = {-40: BETA, 27: BETA, 85: BETA * 0.999}
    assert budget.divider_drift_pct(ratio) == pytest.approx(0.1001001, rel=1e-6)
    ratio = {-40: BETA * 0.999, 27: BETA, 85: BETA * 1.0005}
    assert budget.divider_drift_pct(ratio) == pytest.approx(0.1001001, rel=1e-6)


def law_ratios(ratio8=BETA):
    """Divider ratios that follow the trim law, VOUT(k) = VOUT(8) / (1 - 0.008 (k - 8))."""
    return {code: ratio8 * (1 - 0.008 * (code - 8)) for code in range(16)}


def stepped_ratios(steps):
    """Divider ratios whose output rises by steps[k] from code k to k + 1."""
    vout = [1.0]
    for step in steps:
        vout.append(vout[-1] * (1 + step))
    return {code: BETA / value for code, value in enumerate(vout)}


def test_trim_step_law():
    print("law steps run from 0.008 / 1.056 at code 0 to 0.008 / 0.944 at code 14")
    steps = budget.trim_steps(law_ratios())
    assert min(steps.values()) == pytest.approx(0.008 / 1.056, rel=1e-9)
    assert max(steps.values()) == pytest.approx(0.008 / 0.944, rel=1e-9)
    assert budget.trim_step_pct(law_ratios()) == pytest.approx(0.42373, rel=1e-4)
    assert budget.trim_step_pct(law_ratios(0.5)) == pytest.approx(0.42373, rel=1e-4)


@pytest.mark.parametrize("wide", [0, 14])
def test_trim_step_worst_either_end(wide):
    steps = [0.008] * 15
    steps[wide] = 0.010
    assert budget.trim_step_pct(stepped_ratios(steps)) == pytest.approx(0.5, rel=1e-9)


def test_trim_step_falling_output():
    print("ratios that rise with the code lower the output, against the law")
    with pytest.raises(BudgetError, match="does not rise"):
        budget.trim_step_pct({code: ratio for code, ratio in zip(range(16), reversed(law_ratios().values()))})
    flat = law_ratios()
    flat[9] = flat[8]
    with pytest.raises(BudgetError, match="does not rise"):
        budget.trim_step_pct(flat)


@pytest.mark.parametrize("change", [
    lambda ratios: ratios.pop(15),
    lambda ratios: ratios.pop(0),
    lambda ratios: ratios.update({16: 0.5}),
    lambda ratios: ratios.update({7: float("nan")}),
    lambda ratios: ratios.update({7: "0.67"}),
    lambda ratios: ratios.update({7: -0.67}),
    lambda ratios: ratios.clear(),
])
def test_trim_step_bad_ratios(change):
    ratios = law_ratios()
    change(ratios)
    with pytest.raises(BudgetError):
        budget.trim_step_pct(ratios)
    with pytest.raises(BudgetError):
        budget.trim_step_pct(None)


def test_line():
    print("60 dB over the 0.6 V from 3.3 V down to 2.7 V")
    assert budget.line_pct(60) == pytest.approx(0.6e-3 / 1.2 * 100, rel=1e-9)
    assert budget.line_pct(40) == pytest.approx(10 * budget.line_pct(60), rel=1e-9)


def test_load():
    print("0.9 mV higher at no load than at the 10 mA trim load")
    assert budget.load_pct({0.0: 1.2009, 10e-3: 1.2}) == pytest.approx(0.075, rel=1e-9)
    assert budget.load_pct({10e-3: 1.2, 0.0: 1.1991}) == pytest.approx(-0.075, rel=1e-9)


@pytest.mark.parametrize("no_load, half_load", [(1.2012, 1.2006), (1.2006, 1.2012)])
def test_load_worst_point(no_load, half_load):
    assert budget.load_pct({0.0: no_load, 5e-3: half_load, 10e-3: 1.2}) == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("points", [
    {0.0: 1.2009},
    {10e-3: 1.2},
    {0.0: 1.2009, 10e-3: 1.2, 20e-3: 1.199},
    {0.0: float("nan"), 10e-3: 1.2},
    {0.0: "1.2", 10e-3: 1.2},
    {0.0: 1.2009, 10e-3: 0.0},
    {0.0: 1.2009, 10e-3: -1.2},
    {},
    None,
])
def test_load_bad_points(points):
    with pytest.raises(BudgetError):
        budget.load_pct(points)


def test_sums():
    terms = {"a": 0.1, "b": -0.2, "c": 0.2}
    assert budget.worst_case_pct(terms) == pytest.approx(0.5, rel=1e-12)
    assert budget.root_sum_square_pct(terms) == pytest.approx(0.3, rel=1e-12)
    with pytest.raises(BudgetError):
        budget.worst_case_pct({"a": None})


# Conditions shared with the transistor bench

def test_conditions_match_regulation_bench():
    assert budget.TRIM_TEMP == regulation.TRIM_TEMP
    assert budget.TRIM_SUPPLY == regulation.TRIM_VIO
    assert budget.TRIM_LOAD == regulation.TRIM_LOAD
    assert budget.TEMP_RANGE == (min(regulation.SWEEP_TEMPS), max(regulation.SWEEP_TEMPS))
    assert budget.SUPPLY_RANGE == (min(regulation.SWEEP_VIOS), max(regulation.SWEEP_VIOS))
    assert budget.LOAD_RANGE == (min(regulation.SWEEP_LOADS), max(regulation.SWEEP_LOADS))


# Headers

def test_corner_from_header():
    assert model_references.corner(CASES / "budget_header.spice") == (2.7, -40.0)


def test_corner_missing(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    header = tmp_path / "header.spice"
    header.write_text((CASES / "budget_header.spice").read_text().replace(".temp -40\n", ""))
    with pytest.raises(SimulationError):
        model_references.corner(header)
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert model_references.corner(header) == (2.7, 85.0)


def test_mismatch_header():
    text = model_references.mismatch_header((CASES / "budget_header.spice").read_text(), 5)
    print(text)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert "cornerMOShv.lib mos_ss_mismatch\n" in text
    assert "hbt_wcs\n" in text and "res_wcs\n" in text
    assert ".option seed=5 reltol=1e-4 method=gear" in text
    assert "seed=1" not in text

    # An existing mismatch section stays, and a missing seed is added
    again = model_references.mismatch_header(text.replace(".option seed=5 reltol=1e-4 method=gear\n", ""), 7)
    assert again.count("_mismatch") == 2
    assert again.rstrip().endswith(".option seed=7")


def test_mismatch_header_every_library():
    libraries = model_references.REFERENCE_LIBRARIES
    text = model_references.mismatch_header((CASES / "budget_header.spice").read_text(), 2, libraries)
    for section in ("mos_ss_mismatch", "res_wcs_mismatch", "hbt_wcs_mismatch"):
        assert f" {section}\n" in text
    assert "cap_wcs\n" in text


def test_mismatch_header_without_mos():
    with pytest.raises(SimulationError):
        model_references.mismatch_header(".lib cornerRES.lib res_typ\n.temp 27\n", 1)


# Raw values

def test_servo_offset():
    vectors = {"v(inp)": np.array([0.8]), "v(inn)": np.array([0.7993]), "v(ea)": np.array([1.43])}
    assert model_references.servo_offset(vectors, 1.428, "amp") == pytest.approx(0.7e-3, rel=1e-6)
    with pytest.raises(SimulationError):
        model_references.servo_offset(vectors, 2.0, "amp")
    with pytest.raises(SimulationError):
        model_references.servo_offset({**vectors, "v(inn)": np.array([0.79, 0.8])}, 1.428, "amp")
    with pytest.raises(SimulationError):
        model_references.servo_offset({**vectors, "v(inn)": np.array([np.nan])}, 1.428, "amp")
    with pytest.raises(SimulationError):
        model_references.servo_offset({"v(inp)": np.array([0.8]), "v(ea)": np.array([1.43])}, 1.428, "amp")


# Running levels must be complete and from a running core
def test_levels_checked(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n")
    simulator = model_references.Simulator(header, header, tmp_path)
    levels = {net: 1.0 for net in model_references.LEVEL_NETS}
    assert model_references.BlockRuns(simulator, levels).levels["vref"] == 1.0
    with pytest.raises(SimulationError, match="lack"):
        model_references.BlockRuns(simulator, {net: 1.0 for net in model_references.LEVEL_NETS[1:]})
    with pytest.raises(SimulationError, match="bandgap"):
        model_references.BlockRuns(simulator, {**levels, "vref": 0.09})


def test_missing_raw(tmp_path):
    with pytest.raises(SimulationError):
        model_references.read_fresh(tmp_path / "none.raw")


# Figures from stand-in block runs

class StandInSimulator:
    def __init__(self, folder):
        self.folder = folder


class StandInRuns:
    temp = 27.0
    levels = {"vref_f": VREF_F}
    reference = {"drift": {-40.0: {"vref": 0.8008}, 27.0: {"vref": 0.8}, 85.0: {"vref": 0.7996}}}
    reference_samples = seeded_references(0.001)
    amplifier = {"offset": {-40.0: 0.2e-3, 27.0: 0.0, 85.0: 1e-3}, "samples": alternating_samples(1e-3)}
    divider = {"ratio": {-40.0: BETA, 27.0: BETA, 85.0: BETA * 0.999}, "code_ratio": law_ratios()}


def test_reference_figures(tmp_path):
    simulator = StandInSimulator(tmp_path)
    model_references._runs[simulator] = StandInRuns()
    figures = model_references.reference_figures(simulator, {}, psrr_dc_db=60.0,
                                                 load_vout={0.0: 1.2009, 10e-3: 1.2})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    expected = {"reference_drift": 0.1, "reference_mismatch": 0.32071, "offset_drift": -0.125,
                "offset_mismatch": 0.40089, "divider_drift": 0.1001, "trim_step": 0.42373, "line": 0.05,
                "load": 0.075}
    for name, value in expected.items():
        assert figures[f"model_budget_{name}_pct"] == pytest.approx(value, rel=1e-4)
    assert figures["model_budget_pct"] == pytest.approx(sum(abs(each) for each in expected.values()), rel=1e-4)
    assert figures["model_amp_offset_mv"] == pytest.approx(0.0, abs=1e-12)
    assert figures["model_amp_offset_sigma_mv"] == pytest.approx(0.0, abs=1e-12)
    assert figures["model_divider_ratio"] == pytest.approx(BETA, rel=1e-12)
    assert figures["model_trim_step_min_pct"] == pytest.approx(0.8 / 1.056, rel=1e-9)
    assert figures["model_trim_step_max_pct"] == pytest.approx(0.8 / 0.944, rel=1e-9)
    assert figures["model_vout_0ma_v"] == 1.2009 and figures["model_vout_10ma_v"] == 1.2
    assert figures["model_vref_sigma_mv"] == pytest.approx(8 * math.sqrt(8 / 7), rel=1e-9)
    assert figures["model_vref_box_ppm"] == pytest.approx(0.0012 / 0.8 / 125 * 1e6, rel=1e-3)

    # The budget file lists every term and the worst case
    lines = (tmp_path / "error_budget.txt").read_text().splitlines()
    assert lines[0].startswith("#")
    assert len(lines) == len(expected) + 2
    name, value = lines[-1].split(",")
    assert float(value) == pytest.approx(figures["model_budget_pct"], rel=1e-4)


# Divider deck and its ratios

def write_raw(path, vectors):
    """An ASCII raw file of real vectors of equal length."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: * stand-in", "Plotname: stand-in", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


class DividerSimulator:
    """Stands in for ngspice on the divider deck, with fb at the law's ratio of each code."""

    def __init__(self, folder, ratios):
        self.folder, self.ratios, self.body, self.top_level = folder, ratios, None, None
        self.header = folder / "header.spice"
        self.header.write_text(".temp 27\n.param vdd=3.3\n")

    def run(self, name, title, body, raw=None):
        self.body = body
        for index, temp in enumerate(budget.TEMP_RANGE[:1] + (budget.TRIM_TEMP, budget.TEMP_RANGE[1])):
            write_raw(self.folder / f"divider_temp_{index}.raw", {"v(fb)": [BETA * 1.2], "v(vout)": [1.2]})
        for code, ratio in self.ratios.items():
            write_raw(self.folder / f"divider_code_{code}.raw", {"v(fb)": [ratio * 1.2], "v(vout)": [1.2]})
        write_raw(self.folder / "divider_noise.raw", {"frequency": [10.0, 100.0], "onoise_spectrum": [1e-7, 1e-8]})
        return "", {}


def divider_runs(tmp_path, ratios):
    simulator = DividerSimulator(tmp_path, ratios)
    levels = {net: 1.2 for net in model_references.LEVEL_NETS}
    levels["vref"] = 0.8
    return model_references.BlockRuns(simulator, levels)


def test_divider_codes(tmp_path):
    runs = divider_runs(tmp_path, law_ratios())
    divider = runs.divider
    body = runs.simulator.body
    print(body)
    assert "vtrim3 trim3 0 dc 1.2\n" in body and "vtrim0 trim0 0 dc 0\n" in body
    assert "xdivider vout trim0 trim1 trim2 trim3 fb 0 divider" in body
    assert ("alter vtrim0 = 1.2\nalter vtrim1 = 0\nalter vtrim2 = 1.2\nalter vtrim3 = 0\n"
            "op\nwrite divider_code_5.raw") in body
    assert body.index("write divider_temp_2.raw") < body.index("option temp=27\nalter")
    assert divider["code_ratio"] == pytest.approx(law_ratios(), rel=1e-9)
    assert divider["ratio"] == pytest.approx({-40.0: BETA, 27.0: BETA, 85.0: BETA}, rel=1e-9)
    assert budget.trim_step_pct(divider["code_ratio"]) == pytest.approx(0.42373, rel=1e-4)


def test_divider_missing_code(tmp_path):
    ratios = law_ratios()
    del ratios[11]
    with pytest.raises(SimulationError, match="divider_code_11"):
        divider_runs(tmp_path, ratios).divider


def test_divider_ratio():
    vectors = {"v(fb)": np.array([0.8]), "v(vout)": np.array([1.2])}
    assert model_references.divider_ratio(vectors, "divider") == pytest.approx(2 / 3, rel=1e-12)
    with pytest.raises(SimulationError):
        model_references.divider_ratio({**vectors, "v(vout)": np.array([0.0])}, "divider")
    with pytest.raises(SimulationError):
        model_references.divider_ratio({"v(vout)": np.array([1.2])}, "divider")


# Wire loads come from the top level, under the block's own net names
def test_wire_loads():
    lines = model_references.wire_loads({"vref_f": "inp", "gate": "gate"}).splitlines()
    assert lines == ["xwvreff inp 0 cparasitic c=8f", "xwgate gate 0 cparasitic c=15f"]
    with pytest.raises(SimulationError, match="no wire load"):
        model_references.wire_loads({"nowhere": "nowhere"})
