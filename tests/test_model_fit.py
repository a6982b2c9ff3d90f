# Rational fits and block parameters on curves with known answers

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, psrr  # noqa: E402
from model.fit import FitError, fit_error, fit_rational, rational  # noqa: E402

FREQUENCY = psrr.FREQUENCIES
S = 2j * np.pi * FREQUENCY


def test_lag_lead_fit():
    curve = rational(FREQUENCY, 1100.0, [420.0], [23.0, 7e5])
    gain, zeros, poles = fit_rational(FREQUENCY, curve, 1, 2)
    print(f"fitted gain {gain:.6g}, zero {zeros}, poles {poles}")
    assert gain == pytest.approx(1100, rel=1e-6)
    assert zeros == pytest.approx([420], rel=1e-6)
    assert poles == pytest.approx([23, 7e5], rel=1e-6)


def test_one_pole_fit():
    gain, zeros, poles = fit_rational(FREQUENCY, rational(FREQUENCY, 0.996, [], [6.3e6]), 0, 1)
    assert (gain, zeros) == (pytest.approx(0.996, rel=1e-9), [])
    assert poles == pytest.approx([6.3e6], rel=1e-6)


def test_fit_error():
    curve = rational(FREQUENCY, 1.0, [], [1e3])
    assert fit_error(curve, curve) == pytest.approx((0, 0), abs=1e-12)
    assert fit_error(2 * curve, curve)[0] == pytest.approx(6.0206, abs=1e-3)
    assert fit_error(-curve, curve)[1] == pytest.approx(180, abs=1e-9)


def test_fit_refuses():
    curve = rational(FREQUENCY, 1.0, [], [1e3])
    with pytest.raises(FitError):
        fit_rational(FREQUENCY, np.where(FREQUENCY > 1e4, np.nan, curve), 0, 1)
    with pytest.raises(FitError):
        fit_rational(FREQUENCY[:-1], curve, 0, 1)
    with pytest.raises(FitError):
        fit_rational(FREQUENCY[::-1], curve, 0, 1)

    # A resonance has no real poles
    resonant = 1 / (1 + S / 6e3 / 2 + (S / 6e3) ** 2)
    with pytest.raises(FitError):
        fit_rational(FREQUENCY, resonant, 0, 2)


def model_parameters(**changes):
    values = dict(
        gm=0.0367, gds=2.31e-4, cgs=1.8e-12, cgd=1.7e-13, cdb=2.5e-12,
        amp_gain=1097.0, amp_pole_hz=23.2, lag_zero_hz=415.0, ea_pole_hz=6.9e5,
        amp_supply_error=8e-5, amp_unity_hz=3.9e7,
        follower_gain=0.9957, gate_pole_hz=6.35e6, gate_conductance=7.9e-5, gate_supply_coupling=0.009,
        beta=0.6667, divider_ohm=224e3, reference_load=1e-8,
        reference_vout_gain=0.0138, reference_supply_gain=1.07e-4, filter_gain=0.999, filter_pole_hz=8.07e3,
    )
    values.update(changes)
    return psrr.PsrrParameters(**values)


# Curves that the model itself draws give back its parameters
def test_amplifier_recovered():
    p = model_parameters()
    values, checks = blocks.amplifier(FREQUENCY, psrr.amplifier_gain(p, S), psrr.amplifier_supply_gain(p, S))
    print(values)
    for name in ("amp_gain", "amp_pole_hz", "lag_zero_hz", "ea_pole_hz", "amp_supply_error", "amp_unity_hz"):
        assert values[name] == pytest.approx(getattr(p, name), rel=1e-5), name
    assert checks["fit_amplifier_db"] < 1e-6
    assert checks["fit_amplifier_supply_100k_db"] < 1e-6


def test_gate_recovered():
    p = model_parameters()
    fb_ea, vio_ea = psrr.amplifier_gain(p, S), psrr.amplifier_supply_gain(p, S)
    values, checks = blocks.gate(FREQUENCY, fb_ea, psrr.gate_gain(p, S), vio_ea, psrr.gate_supply_gain(p, S), p.cgs)
    print(values)
    for name in ("follower_gain", "gate_pole_hz", "gate_supply_coupling", "gate_conductance"):
        assert values[name] == pytest.approx(getattr(p, name), rel=1e-5), name
    assert checks["fit_gate_supply_db"] < 1e-6


def test_filter_and_reference_recovered():
    p = model_parameters()
    fb_pgate = psrr.gate_gain(p, S)
    values, _ = blocks.reference_filter(FREQUENCY, fb_pgate, -fb_pgate * psrr.reference_filter(p, S))
    assert values["filter_gain"] == pytest.approx(p.filter_gain, rel=1e-6)
    assert values["filter_pole_hz"] == pytest.approx(p.filter_pole_hz, rel=1e-6)

    vio_vref = 1.07e-4 / (1 + 1j * FREQUENCY / 2e5)
    values, checks = blocks.reference(FREQUENCY, np.full(FREQUENCY.shape, 0.0138 + 0j),
                                      np.full(FREQUENCY.shape, -1e-8 + 0j), vio_vref, 8.07e3)
    assert values["reference_vout_gain"] == pytest.approx(0.0138)
    assert values["reference_supply_gain"] == pytest.approx(1.07e-4, rel=1e-6)
    assert values["reference_load"] == pytest.approx(1e-8)
    assert checks["fit_reference_supply_db"] < 0.01


# ngspice's sign: current into a source's + node counts positive
def test_pass_device_signs():
    gm, gds, cgs, cgd, cdb = 0.0367, 2.31e-4, 1.8e-12, 1.7e-13, 2.5e-12
    values = blocks.pass_device(FREQUENCY,
                                np.full(FREQUENCY.shape, -gm + 0j), -S * (cgs + cgd),
                                -(gds + S * (cgd + cdb)), S * cgd)
    for name, expected in (("gm", gm), ("gds", gds), ("cgs", cgs), ("cgd", cgd), ("cdb", cdb)):
        assert values[name] == pytest.approx(expected, rel=1e-9), name

    with pytest.raises(FitError):
        blocks.pass_device(FREQUENCY, np.full(FREQUENCY.shape, gm + 0j), -S * (cgs + cgd),
                           -(gds + S * (cgd + cdb)), S * cgd)


def test_divider():
    values = blocks.divider(FREQUENCY, np.full(FREQUENCY.shape, 0.6667 + 0j), np.full(FREQUENCY.shape, -1 / 224e3 + 0j))
    assert values["beta"] == pytest.approx(0.6667)
    assert values["divider_ohm"] == pytest.approx(224e3)
    with pytest.raises(FitError):
        blocks.divider(FREQUENCY, np.full(FREQUENCY.shape, 1.5 + 0j), np.full(FREQUENCY.shape, -1e-5 + 0j))


def test_no_point_at_100k():
    frequency = np.logspace(0, 6, 50)
    curve = rational(frequency, 1.0, [], [1e3])
    with pytest.raises(FitError):
        blocks.reference_filter(frequency, curve, -curve)
