"""Shorted-output figures on signals with known answers."""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import short_stress  # noqa: E402
from short_stress import MeasureError  # noqa: E402

TAU = 10e-6
START, RELEASE = 300e-6, 500e-6


def ramp_raw(tmp_path, filetype):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (CASES / "raw_ramp.sp").read_text()
    deck = deck.replace(".control", f".control\nset filetype={filetype}")
    (tmp_path / "ramp.sp").write_text(deck)
    print(f"running raw_ramp.sp with a {filetype} rawfile")
    subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    return short_stress.read_transient(tmp_path / "ramp.raw")


# rawfile reader
@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_raw_ramp(tmp_path, filetype):
    vectors = ramp_raw(tmp_path, filetype)
    time = vectors["time"]
    assert len(time) > 50
    assert vectors["v(ramp)"] == pytest.approx(time * 1e3, abs=1e-9)
    assert vectors["v(half)"] == pytest.approx(time * 500, abs=1e-9)


def test_raw_garbled():
    with pytest.raises(MeasureError):
        short_stress.read_transient(CASES / "short_garbled.rawfile")


def test_raw_truncated(tmp_path):
    data = (CASES / "short_garbled.rawfile").read_text().replace("\ttwo\n", "")
    (tmp_path / "cut.raw").write_text(data)
    with pytest.raises(MeasureError):
        short_stress.read_transient(tmp_path / "cut.raw")


def test_raw_missing(tmp_path):
    with pytest.raises(OSError):
        short_stress.read_transient(tmp_path / "none.raw")


def test_raw_not_transient(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "raw_rc_ac.sp", tmp_path / "rc.sp")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    with pytest.raises(MeasureError, match="not a transient"):
        short_stress.read_transient(tmp_path / "rc.raw")


# hierarchy scan
def test_hv_devices():
    devices = short_stress.hv_devices((CASES / "short_hierarchy.spice").read_text())
    found = {path: (model, nets) for path, model, nets in devices}
    assert sorted(found) == ["xdut.xi1.xm1", "xdut.xi1.xm3", "xdut.xi2.xm1", "xdut.xi2.xm3"]
    assert found["xdut.xi1.xm1"] == ("sg13_hv_nmos", {"d": "in", "g": "xdut.n", "s": "0", "b": "0"})
    assert found["xdut.xi2.xm3"] == ("sg13_hv_pmos", {"d": "xdut.xi2.mid", "g": "out", "s": "xdut.n", "b": "xdut.n"})


def test_hv_devices_none():
    with pytest.raises(MeasureError):
        short_stress.hv_devices("xdut a b c sg13_lv_nmos w=1u l=1u\n")


# shorted-output figures
def synthetic(after, pair_first=2.0, pair_second=3.0):
    """A short from 300 to 500 us: 100 mA peak, 40 mA settled, and the given output after the release."""
    time = np.linspace(0, 1e-3, 20001)
    during = (time >= START) & (time < RELEASE)
    supply = np.where(during, 0.04 + 0.06 * np.exp(-(time - START) / TAU), 0.01)
    vout = np.where(time < START, 1.2, np.where(during, 0.0, after(np.maximum(time - RELEASE, 0))))
    vectors = {
        "time": time,
        "v(short)": during.astype(float),
        "v(vout)": vout,
        "i(vsupply)": -supply,
        "v(vio)": np.full_like(time, 3.3),
        "v(pgate)": np.where(during, 1.0, 2.2),
        "v(x1)": np.full_like(time, pair_first),
        "v(x2)": np.full_like(time, pair_second),
    }
    devices = [
        ("xpass", "sg13_hv_pmos", {"d": "vout", "g": "pgate", "s": "vio", "b": "vio"}),
        ("xfirst", "sg13_hv_nmos", {"d": "x1", "g": "x1", "s": "0", "b": "0"}),
        ("xsecond", "sg13_hv_nmos", {"d": "0", "g": "x2", "s": "0", "b": "0"}),
    ]
    return vectors, devices


def test_recovery_from_zero():
    vectors, devices = synthetic(lambda t: 1.2 * (1 - np.exp(-t / TAU)))
    figures, _ = short_stress.short_figures(vectors, "xpass", devices)
    assert figures["ivio_peak_ma"] == pytest.approx(100, rel=0.01)
    assert figures["ivio_settled_ma"] == pytest.approx(40, rel=0.01)
    assert figures["pass_vsg_max_v"] == pytest.approx(2.3, abs=1e-9)
    assert figures["recovery_us"] == pytest.approx(TAU * math.log(50) * 1e6, rel=0.01)
    assert figures["vout_peak_after_v"] == pytest.approx(1.2, abs=1e-3)


def test_recovery_from_overshoot():
    vectors, devices = synthetic(lambda t: 1.2 + 0.1 * np.exp(-t / TAU))
    figures, _ = short_stress.short_figures(vectors, "xpass", devices)
    assert figures["recovery_us"] == pytest.approx(TAU * math.log(0.1 / 0.024) * 1e6, rel=0.01)
    assert figures["vout_peak_after_v"] == pytest.approx(1.3, abs=1e-3)


@pytest.mark.parametrize("first,second,device,volts", [(2.0, 3.4, "xsecond", 3.4), (3.4, 2.0, "xfirst", 3.4)])
def test_worst_device_either_order(first, second, device, volts):
    vectors, devices = synthetic(lambda t: 1.2 * (1 - np.exp(-t / TAU)), first, second)
    figures, notes = short_stress.short_figures(vectors, "xpass", devices)
    assert figures["hv_pair_max_v"] == pytest.approx(3.4, abs=1e-9)
    assert figures["hv_vgs_max_v"] == pytest.approx(volts, abs=1e-9)
    assert any(device in note and "gs" in note for note in notes if note.startswith("worst gate"))


def test_gate_source_sign():
    vectors, devices = synthetic(lambda t: 1.2 * (1 - np.exp(-t / TAU)))
    stress = short_stress.device_stress(vectors, devices)
    assert stress["xpass"]["gate"][0] == pytest.approx(2.3, abs=1e-9)
    assert stress["xpass"]["pair"] == (pytest.approx(3.3, abs=1e-9), "ds")


def test_short_never_applied():
    vectors, devices = synthetic(lambda t: 1.2 * (1 - np.exp(-t / TAU)))
    vectors["v(short)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        short_stress.short_figures(vectors, "xpass", devices)


def test_output_not_recovered():
    vectors, devices = synthetic(lambda t: 0.3 * np.ones_like(t))
    with pytest.raises(MeasureError):
        short_stress.short_figures(vectors, "xpass", devices)


def test_missing_net():
    vectors, devices = synthetic(lambda t: 1.2 * (1 - np.exp(-t / TAU)))
    del vectors["v(x2)"]
    with pytest.raises(MeasureError):
        short_stress.short_figures(vectors, "xpass", devices)


def test_main_without_rawfile(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "short_stress.py")], capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=60)
    assert result.returncode == 1
    assert "Error:" in result.stdout
