"""Start-up, wake-up and power-down figures on waveforms with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import mode_figures  # noqa: E402
from mode_figures import MeasureError  # noqa: E402

STEP = 0.1e-6


def timeline(stop):
    return np.arange(0, stop + STEP / 2, STEP)


def first_order(time, start, begin, final, tau):
    """begin until start, then an exponential approach to final."""
    after = np.clip(time - start, 0, None)
    return np.where(time < start, begin, final + (begin - final) * np.exp(-after / tau))


def step(time, when, low, high):
    return np.where(time < when, low, high)


def wake(tau=20e-6, en_rise=100e-6, release=180e-6, stop=600e-6, vio=3.3, final=1.2):
    time = timeline(stop)
    return {
        "time": time,
        "v(vio)": np.full_like(time, vio),
        "v(en)": step(time, en_rise, 0.0, vio),
        "v(vout)": first_order(time, en_rise, 0.0, final, tau),
        "v(pgood)": step(time, release, 0.0, vio),
    }


# crossings and settling
def test_crossings_both_ways():
    time = timeline(10e-6)
    signal = np.interp(time, [0, 4e-6, 8e-6, 10e-6], [0, 2, 0, 0])
    rises = mode_figures.crossings(time, signal, 0.5, True)
    falls = mode_figures.crossings(time, signal, 0.5, False)
    assert rises == pytest.approx([1e-6], abs=1e-9)
    assert falls == pytest.approx([7e-6], abs=1e-9)


def test_settle_time_of_first_order():
    time = timeline(600e-6)
    vout = first_order(time, 100e-6, 0.0, 1.2, 20e-6)
    settle, final = mode_figures.settle_time(time, vout, 100e-6)
    assert final == pytest.approx(1.2, abs=1e-6)
    assert settle == pytest.approx(20e-6 * math.log(50), rel=0.01)


def test_settle_from_above():
    time = timeline(600e-6)
    vout = first_order(time, 100e-6, 1.32, 1.2, 20e-6)
    settle, _ = mode_figures.settle_time(time, vout, 100e-6)
    assert settle == pytest.approx(20e-6 * math.log(5), rel=0.01)


def test_unsettled_run_fails():
    time = timeline(200e-6)
    vout = first_order(time, 100e-6, 0.0, 1.2, 200e-6)
    with pytest.raises(MeasureError):
        mode_figures.settle_time(time, vout, 100e-6)


# pgood releases
def test_one_release_and_its_fraction():
    figures = mode_figures.wakeup_figures(wake())
    expected = 1 - math.exp(-80e-6 / 20e-6)
    assert figures["pgood_releases"] == 1
    assert figures["pgood_fraction"] == pytest.approx(expected, abs=2e-3)
    assert figures["settle_us"] == pytest.approx(20 * math.log(50), rel=0.01)
    assert figures["vout_peak_v"] == pytest.approx(1.2, abs=1e-3)


def test_early_release_reads_low_fraction():
    figures = mode_figures.wakeup_figures(wake(release=120e-6))
    assert figures["pgood_fraction"] == pytest.approx(1 - math.exp(-1), abs=2e-3)


def test_high_low_high_counts_two():
    vectors = wake()
    time = vectors["time"]
    vectors["v(pgood)"] = np.where((time > 130e-6) & (time < 150e-6) | (time > 200e-6), 3.3, 0.0)
    figures = mode_figures.wakeup_figures(vectors)
    assert figures["pgood_releases"] == 2
    assert figures["pgood_fraction"] == pytest.approx(1 - math.exp(-30e-6 / 20e-6), abs=2e-3)


def test_pgood_already_high_counts_at_the_edge():
    vectors = wake()
    vectors["v(pgood)"] = np.full_like(vectors["time"], 3.3)
    figures = mode_figures.wakeup_figures(vectors)
    assert figures["pgood_releases"] == 1
    assert figures["pgood_fraction"] == pytest.approx(0.0, abs=5e-3)


def wake_after_pulse(fall, rise, release):
    """A wake-up whose en is high, low from fall and high again from rise."""
    vectors = wake(en_rise=rise, release=release)
    time = vectors["time"]
    vectors["v(en)"] = np.where((time < fall) | (time >= rise), 3.3, 0.0)
    return vectors


def test_no_release_gives_no_fraction():
    vectors = wake()
    vectors["v(pgood)"] = np.zeros_like(vectors["time"])
    figures = mode_figures.wakeup_figures(vectors)
    assert figures["pgood_releases"] == 0
    assert "pgood_fraction" not in figures


def test_wakeup_from_the_last_en_edge():
    vectors = wake_after_pulse(fall=200e-6, rise=300e-6, release=380e-6)
    figures = mode_figures.wakeup_figures(vectors)
    assert figures["settle_us"] == pytest.approx(20 * math.log(50), rel=0.01)


def test_output_outside_window_fails():
    with pytest.raises(MeasureError):
        mode_figures.wakeup_figures(wake(final=1.0))


# start-up
def test_startup_release_counted_once_the_rail_drives():
    time = timeline(600e-6)
    vio = np.clip(time / 10e-6 * 2.7, 0, 3.3)
    vectors = {
        "time": time,
        "v(vio)": vio,
        # pgood follows the rail until the logic holds it, then releases
        "v(pgood)": np.where((time < 2e-6) | (time > 150e-6), vio, 0.0),
        "v(vout)": first_order(time, 10e-6, 0.0, 1.2, 20e-6),
    }
    figures = mode_figures.startup_figures(vectors)
    assert figures["pgood_releases"] == 1
    assert figures["pgood_fraction"] == pytest.approx(1 - math.exp(-7), abs=2e-3)


# power-down
def powerdown(off=400e-6, stop=5.6e-3, supply_ua=0.3, tau=0.5e-3):
    time = timeline(stop)
    return {
        "time": time,
        "v(vio)": np.full_like(time, 3.3),
        "v(en)": step(time, off, 3.3, 0.0),
        "v(vout)": first_order(time, off, 1.2, 0.0, tau),
        "v(pgood)": step(time, off + 2e-6, 3.3, 0.01),
        "i(vsupply)": np.where(time < off, -40e-6, -supply_ua * 1e-6),
    }


def test_powerdown_figures():
    figures = mode_figures.powerdown_figures(powerdown())
    assert figures["ioff_ua"] == pytest.approx(0.3, rel=1e-6)
    assert figures["vout_off_v"] == pytest.approx(1.2 * math.exp(-10), rel=0.01)
    assert figures["pgood_off_v"] == pytest.approx(0.01, abs=1e-6)


@pytest.mark.parametrize("tau", [0.5e-3, 2e-3])
def test_powerdown_output_in_both_orders(tau):
    figures = mode_figures.powerdown_figures(powerdown(tau=tau))
    assert figures["vout_off_v"] == pytest.approx(1.2 * math.exp(-5e-3 / tau), rel=0.01)


def test_powerdown_too_short_fails():
    with pytest.raises(MeasureError):
        mode_figures.powerdown_figures(powerdown(stop=5.3e-3))


def test_powerdown_needs_the_supply_current():
    vectors = powerdown()
    del vectors["i(vsupply)"]
    with pytest.raises(MeasureError):
        mode_figures.powerdown_figures(vectors)


# mode changes
def test_modes_ending_off():
    vectors = powerdown(off=40e-6, stop=2.5e-3, tau=0.3e-3)
    figures = mode_figures.modes_figures(vectors)
    assert figures["vout_end_v"] == pytest.approx(1.2 * math.exp(-(2.5e-3 - 40e-6) / 0.3e-3), rel=0.02)
    assert figures["pgood_releases"] == 0
    assert "settle_us" not in figures


def test_modes_ending_on():
    vectors = wake_after_pulse(fall=40e-6, rise=60e-6, release=150e-6)
    figures = mode_figures.modes_figures(vectors)
    assert figures["settle_us"] == pytest.approx(20 * math.log(50), rel=0.01)
    assert figures["pgood_releases"] == 1


def test_modes_release_while_off_is_counted():
    vectors = powerdown(off=40e-6, stop=2.5e-3)
    time = vectors["time"]
    vectors["v(pgood)"] = np.where(time > 1e-3, 3.3, 0.0)
    assert mode_figures.modes_figures(vectors)["pgood_releases"] == 1


# en thresholds
def ramp(rise_at, fall_at):
    time = timeline(850e-6)
    en = np.interp(time, [0, 50e-6, 370e-6, 500e-6, 820e-6, 850e-6], [0, 0, 1.6, 1.6, 0, 0])
    on = np.zeros_like(time, dtype=bool)
    state = False
    for index, level in enumerate(en):
        if not state and level > rise_at and time[index] < 450e-6:
            state = True
        elif state and level < fall_at and time[index] > 450e-6:
            state = False
        on[index] = state
    return {"time": time, "v(en)": en, "v(xdut.xloops.enl)": np.where(on, 2.4, 0.0),
            "v(xdut.xloops.vhi)": np.full_like(time, 2.4)}


@pytest.mark.parametrize("rise,fall", [(0.95, 0.7), (0.8, 0.6)])
def test_thresholds(rise, fall):
    figures = mode_figures.threshold_figures(ramp(rise, fall))
    assert figures["rise_v"] == pytest.approx(rise, abs=2e-3)
    assert figures["fall_v"] == pytest.approx(fall, abs=2e-3)
    assert figures["hysteresis_v"] == pytest.approx(rise - fall, abs=4e-3)


def test_thresholds_chatter_fails():
    vectors = ramp(0.95, 0.7)
    time = vectors["time"]
    vectors["v(xdut.xloops.enl)"] = np.where((time > 300e-6) & (time < 301e-6), 0.0,
                                             vectors["v(xdut.xloops.enl)"])
    with pytest.raises(MeasureError):
        mode_figures.threshold_figures(vectors)


def test_thresholds_never_switching_fails():
    vectors = ramp(2.0, 0.7)
    with pytest.raises(MeasureError):
        mode_figures.threshold_figures(vectors)


# inputs
def test_not_finite_fails():
    vectors = wake()
    vectors["v(vout)"][10] = np.nan
    with pytest.raises(MeasureError):
        mode_figures.wakeup_figures(vectors)


def test_missing_raw_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mode_figures.main(["mode_figures.py", "wakeup"]) == 1
    assert "Error" in capsys.readouterr().out


def test_garbled_raw_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "wakeup.raw").write_text("Title: cut\nNo. Variables: 2\n")
    assert mode_figures.main(["mode_figures.py", "wakeup"]) == 1
    assert "Error" in capsys.readouterr().out


def test_unknown_bench_refused():
    assert mode_figures.main(["mode_figures.py", "loop"]) == 2
