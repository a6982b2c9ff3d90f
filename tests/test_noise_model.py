# Noise integration, shaping to the output, and the per-block split of ngspice noise

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import noise  # noqa: E402
from model.noise import NoiseError  # noqa: E402
import model_references  # noqa: E402
import ngspice_run  # noqa: E402
from ngspice_run import SimulationError  # noqa: E402

GRID = np.logspace(1, 5, 81)
BOLTZMANN = 1.380649e-23


# Integration

def test_flat_density():
    print("100 nV/rtHz from 10 Hz to 100 kHz")
    rms = noise.integrate(GRID, np.full(GRID.size, 100e-9))
    assert rms == pytest.approx(100e-9 * math.sqrt(100e3 - 10), rel=1e-9)
    assert rms * 1e6 == pytest.approx(31.621, rel=1e-4)


def test_flicker_density():
    print("1 uV/rtHz at 1 Hz falling as 1/f in power")
    rms = noise.integrate(GRID, 1e-6 / np.sqrt(GRID))
    assert rms == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=1e-9)


def test_band_inside_grid():
    grid = np.logspace(0, 6, 61)
    rms = noise.integrate(grid, np.full(grid.size, 100e-9))
    assert rms == pytest.approx(100e-9 * math.sqrt(100e3 - 10), rel=1e-9)


def test_band_not_covered():
    with pytest.raises(NoiseError):
        noise.integrate(np.logspace(2, 5, 31), np.full(31, 1e-9))
    with pytest.raises(NoiseError):
        noise.integrate(np.logspace(1, 4, 31), np.full(31, 1e-9))


@pytest.mark.parametrize("frequency, density", [
    (GRID, np.full(GRID.size - 1, 1e-9)),
    (GRID, np.where(GRID > 1e3, np.nan, 1e-9)),
    (GRID, np.full(GRID.size, -1e-9)),
    (GRID[::-1], np.full(GRID.size, 1e-9)),
    (np.array([10.0]), np.array([1e-9])),
    (GRID, ["1e-9"] * GRID.size),
])
def test_garbled_spectrum(frequency, density):
    with pytest.raises(NoiseError):
        noise.integrate(frequency, density)


# Shaping and contributors

def test_reference_gain():
    print("gain 1.5 on a flat 100 nV/rtHz reference")
    total, contributors, density = noise.output_noise(GRID, {"reference": np.full(GRID.size, 100e-9)}, 1.5)
    assert total == pytest.approx(1.5 * 31.621e-6, rel=1e-4)
    assert contributors == [("reference", pytest.approx(total, rel=1e-12))]
    assert density == pytest.approx(np.full(GRID.size, 150e-9), rel=1e-12)


@pytest.mark.parametrize("first, second", [(300e-9, 100e-9), (100e-9, 300e-9)])
def test_contributors_largest_first(first, second):
    inputs = {"first": np.full(GRID.size, first), "second": np.full(GRID.size, second)}
    total, contributors, density = noise.output_noise(GRID, inputs, lambda frequency: np.full(frequency.shape, 2.0))
    names = [name for name, rms in contributors]
    assert names == (["first", "second"] if first > second else ["second", "first"])
    assert contributors[0][1] == pytest.approx(2 * 300e-9 * math.sqrt(99990), rel=1e-9)
    assert total == pytest.approx(math.sqrt(sum(rms ** 2 for name, rms in contributors)), rel=1e-9)


def test_gain_shape():
    # A single pole at 1 kHz: the power integral is 1 kHz times the arctangent span
    pole = 1e3
    gain = 1 / (1 + 1j * GRID / pole)
    total, contributors, density = noise.output_noise(GRID, {"flat": np.full(GRID.size, 1e-6)}, gain)
    expected = 1e-6 * math.sqrt(pole * (math.atan(1e5 / pole) - math.atan(10 / pole)))
    assert total == pytest.approx(expected, rel=2e-3)


def test_bad_gain():
    with pytest.raises(NoiseError):
        noise.output_noise(GRID, {"flat": np.full(GRID.size, 1e-6)}, np.full(3, 1.0))
    with pytest.raises(NoiseError):
        noise.output_noise(GRID, {"flat": np.full(GRID.size, 1e-6)}, lambda frequency: frequency * np.nan)
    with pytest.raises(NoiseError):
        noise.output_noise(GRID, {}, 1.0)


def test_closed_loop_gain():
    gain = noise.closed_loop_gain(2 / 3, lambda frequency: np.full(frequency.shape, 1e6))
    assert gain(GRID) == pytest.approx(np.full(GRID.size, 1.5), rel=1e-5)
    gain = noise.closed_loop_gain(2 / 3, lambda frequency: np.full(frequency.shape, 1.0))
    assert gain(GRID) == pytest.approx(np.full(GRID.size, 0.75), rel=1e-12)
    with pytest.raises(NoiseError):
        noise.closed_loop_gain(1.5, lambda frequency: frequency)


# Per-block split of an ngspice noise run

def test_device_totals():
    vectors = {name: np.ones(2) for name in (
        "frequency", "onoise_spectrum", "inoise_spectrum",
        "onoise_r.xcore.r1", "onoise_r.xcore.r1_thermal", "onoise_r.xcore.r1_1overf",
        "onoise_n.xamp.xm1.nsg13_lv_pmos", "onoise_n.xamp.xm1.nsg13_lv_pmos_flicker")}
    assert sorted(model_references.device_totals(vectors)) == ["onoise_n.xamp.xm1.nsg13_lv_pmos", "onoise_r.xcore.r1"]


def test_block_densities(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "noise_blocks.sp", tmp_path)
    print("1 kOhm in the core block over 3 kOhm in the amplifier block, at 27 C")
    ngspice_run.run_deck(tmp_path / "noise_blocks.sp", "noise blocks")
    vectors = ngspice_run.read_raw(tmp_path / "noise_blocks.raw")
    densities = model_references.block_densities(vectors, "noise blocks")
    thermal = 4 * BOLTZMANN * 300.15
    assert sorted(densities) == ["bandgap_core", "error_amp"]
    assert densities["bandgap_core"] == pytest.approx(np.full(41, math.sqrt(thermal / 1e3) * 750), rel=1e-3)
    assert densities["error_amp"] == pytest.approx(np.full(41, math.sqrt(thermal / 3e3) * 750), rel=1e-3)

    # A spectrum that the parts do not add up to must fail
    garbled = dict(vectors)
    garbled["onoise_r.xamp.r2"] = vectors["onoise_r.xamp.r2"] * 2
    with pytest.raises(SimulationError):
        model_references.block_densities(garbled, "garbled")
    with pytest.raises(SimulationError):
        model_references.block_densities({"frequency": vectors["frequency"]}, "empty")


# Figures from stand-in block runs

class StandInSimulator:
    def __init__(self, folder):
        self.folder = folder


class StandInRuns:
    def noise_inputs(self):
        return GRID, {"bandgap_core": np.full(GRID.size, 200e-9), "divider": np.full(GRID.size, 20e-9)}


def test_noise_figures(tmp_path):
    simulator = StandInSimulator(tmp_path)
    model_references._runs[simulator] = StandInRuns()
    parameters = {"beta": 2 / 3, "loop_gain": lambda frequency: np.full(np.shape(frequency), 1e6)}
    figures = model_references.noise_figures(simulator, {}, parameters)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    assert list(figures) == ["model_noise_uvrms", "model_noise_bandgap_core_uvrms", "model_noise_divider_uvrms"]
    assert figures["model_noise_bandgap_core_uvrms"] == pytest.approx(1.5 * 200e-3 * math.sqrt(99990), rel=1e-4)
    assert figures["model_noise_uvrms"] == pytest.approx(1.5 * math.sqrt(0.2 ** 2 + 0.02 ** 2) * math.sqrt(99990),
                                                         rel=1e-4)

    # The closed-loop gain, when given, takes precedence
    parameters["closed_loop_vref_gain"] = lambda frequency: np.full(np.shape(frequency), 3.0)
    assert model_references.noise_figures(simulator, {}, parameters)["model_noise_uvrms"] == pytest.approx(
        2 * figures["model_noise_uvrms"], rel=1e-4)

    # The density file gives every frequency in nV/rtHz
    table = np.loadtxt(tmp_path / "noise_density.txt")
    assert (tmp_path / "noise_density.txt").read_text().startswith("# frequency_hz model_nv_rthz")
    assert table[:, 0] == pytest.approx(GRID, rel=1e-5)
    assert table[:, 1] == pytest.approx(np.full(GRID.size, 3 * math.sqrt(200 ** 2 + 20 ** 2)), rel=1e-5)
