# PSRR model equations on cases with known answers

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import psrr  # noqa: E402
from model.psrr import Load, ModelError, PsrrParameters  # noqa: E402

# Far below every pole, where the capacitors carry nothing
STILL_HZ = 1e-6

LOAD = Load(120, 1e-6, 0.01)


def ideal(**changes):
    """A gate that follows vio exactly at DC, no reference pull, no device capacitance."""
    values = dict(
        gm=0.04, gds=2e-4, cgs=1.8e-12, cgd=0.0, cdb=0.0,
        amp_gain=1000.0, amp_pole_hz=20.0, lag_zero_hz=400.0, ea_pole_hz=7e5,
        amp_supply_error=0.0, amp_unity_hz=4e7,
        follower_gain=1.0, gate_pole_hz=6e6, gate_conductance=8e-5, gate_supply_coupling=0.0,
        beta=2 / 3, divider_ohm=224e3, reference_load=0.0,
        reference_vout_gain=0.0, reference_supply_gain=0.0, filter_gain=1.0, filter_pole_hz=8e3,
    )
    values.update(changes)
    return PsrrParameters(**values)


def still_ratio(parameters, load=LOAD):
    return complex(psrr.psrr(parameters, load, [STILL_HZ])[0])


def output_conductance(parameters, load=LOAD):
    return 1 / load.resistance + 1 / parameters.divider_ohm + parameters.reference_load


# With H_vio = 1 only gds feeds vio through
def test_gds_feed_through():
    p = ideal()
    print("gate follows vio: only gds reaches vout")
    expected = p.gds / (output_conductance(p) + p.gds + p.gm * p.beta * p.amp_gain)
    assert still_ratio(p).real == pytest.approx(expected, rel=1e-6)
    assert abs(still_ratio(p).imag) < 1e-6 * expected


def test_beta_gain():
    low, high = ideal(beta=0.6), ideal(beta=0.9)
    print("feedback ratio raised by 1.5")
    ratio = still_ratio(low) / still_ratio(high)
    expected = ((output_conductance(high) + high.gds + high.gm * high.beta * high.amp_gain)
                / (output_conductance(low) + low.gds + low.gm * low.beta * low.amp_gain))
    assert abs(ratio) == pytest.approx(expected, rel=1e-6)
    assert 20 * math.log10(abs(ratio)) == pytest.approx(20 * math.log10(1.5), abs=0.01)


# The gate missing a share of vio lets gm act on it
def test_gate_share():
    p = ideal(follower_gain=0.99, gate_supply_coupling=0.0)
    print("gate follows 99% of vio")
    expected = (p.gm * 0.01 + p.gds) / (output_conductance(p) + p.gds + p.gm * p.beta * p.amp_gain * 0.99)
    assert still_ratio(p).real == pytest.approx(expected, rel=1e-6)


def test_amplifier_supply_error():
    p = ideal(amp_supply_error=1e-4)
    s = psrr.laplace([STILL_HZ])
    assert psrr.amplifier_supply_gain(p, s)[0].real == pytest.approx(0.9, rel=1e-9)
    print("e0 of 1e-4 with a gain of 1000 leaves ea at 0.9 of vio")


# vio on vref pushes the gate against vio, so it adds to the gate's miss
def test_reference_supply_sign():
    p = ideal(reference_supply_gain=1e-4)
    expected = (p.gm * p.amp_gain * 1e-4 + p.gds) / (output_conductance(p) + p.gds + p.gm * p.beta * p.amp_gain)
    assert still_ratio(p).real == pytest.approx(expected, rel=1e-6)
    print("vref pull by vio adds to the gate's miss")


def test_reference_vout_gain():
    p = ideal(reference_vout_gain=0.1)
    expected = p.gds / (output_conductance(p) + p.gds + p.gm * (p.beta - 0.1) * p.amp_gain)
    assert still_ratio(p).real == pytest.approx(expected, rel=1e-6)


# With no loop and the gate at ground, the pass device acts on vio directly
def test_open_loop_output_capacitor():
    p = ideal(amp_gain=1e-12, follower_gain=1e-12, cgs=1e-30)
    load = Load(120, 1e-6, 0.5)
    frequency = 1e5
    s = 2j * math.pi * frequency
    admittance = 1 / 120 + 1 / (0.5 + 1 / (s * 1e-6)) + 1 / p.divider_ohm
    expected = (p.gm + p.gds) / (admittance + p.gds)
    got = complex(psrr.psrr(p, load, [frequency])[0])
    assert got == pytest.approx(expected, rel=1e-6)
    print(f"open loop at 100 kHz and 0.5 Ohm ESR: {abs(got):.4f}")


def test_one_pole_amplifier_rejection():
    p = ideal(lag_zero_hz=1e12, ea_pole_hz=1e12, amp_unity_hz=1e15, gate_pole_hz=1e15, cgs=1e-30)
    frequency = np.array([1.0, 1e3])
    got = psrr.psrr(p, LOAD, frequency)
    for f, value in zip(frequency, got):
        gain = p.amp_gain / (1 + 1j * f / p.amp_pole_hz)
        s = 2j * math.pi * f
        admittance = 1 / 120 + 1 / (0.01 + 1 / (s * 1e-6)) + 1 / p.divider_ohm
        assert value == pytest.approx(p.gds / (admittance + p.gds + p.gm * p.beta * gain), rel=1e-6)


def test_figures_at_dc_and_100k():
    p = ideal(follower_gain=0.99)
    figures = psrr.figures(p, LOAD)
    curve = psrr.rejection_db(psrr.psrr(p, LOAD))
    assert figures["dc_db"] == pytest.approx(curve[0], abs=1e-9)
    assert figures["100k_db"] == pytest.approx(curve[100], abs=1e-9)
    assert psrr.FREQUENCIES[100] == pytest.approx(1e5, rel=1e-12)
    assert figures["dc_db"] > figures["100k_db"] > 0


def test_rejection_db():
    assert psrr.rejection_db([0.01, 1e-3]) == pytest.approx([40, 60])
    with pytest.raises(ModelError):
        psrr.rejection_db([0.0])
    with pytest.raises(ModelError):
        psrr.rejection_db([float("nan")])


# The worst of two ESRs, in both orders
@pytest.mark.parametrize("first, second", [((48.0, 47.0), (40.0, 42.5)), ((40.0, 42.5), (48.0, 47.0))])
def test_largest_error(first, second):
    model = {"esr_10m": first[0], "esr_500m": second[0]}
    transistors = {"esr_10m": first[1], "esr_500m": second[1]}
    assert psrr.largest_error_db(model, transistors) == pytest.approx(2.5)
    assert psrr.largest_error_db(transistors, model) == pytest.approx(2.5)


def test_largest_error_refuses():
    with pytest.raises(ModelError):
        psrr.largest_error_db({"esr_10m": 40.0}, {"esr_500m": 40.0})
    with pytest.raises(ModelError):
        psrr.largest_error_db({}, {})
    with pytest.raises(ModelError):
        psrr.largest_error_db({"esr_10m": float("nan")}, {"esr_10m": 40.0})
    with pytest.raises(ModelError):
        psrr.largest_error_db({"esr_10m": None}, {"esr_10m": 40.0})


def test_parameters_refuse():
    with pytest.raises(ModelError):
        ideal(gm=-0.04)
    with pytest.raises(ModelError):
        ideal(amp_gain=float("nan"))
    with pytest.raises(ModelError):
        dataclasses.replace(ideal(), beta=None)
    with pytest.raises(ModelError):
        Load(120, 1e-6, 0)
    with pytest.raises(ModelError):
        psrr.psrr(ideal(), LOAD, [0.0])


def test_units_cover_parameters():
    assert set(psrr.UNITS) == {item.name for item in dataclasses.fields(PsrrParameters)}


# The + input drives vout by about 1/beta, and loads lower the output resistance
def test_reference_gain_near_inverse_beta():
    p = ideal()
    gain = complex(psrr.reference_gain(p, LOAD, [STILL_HZ])[0])
    loop = p.gm * p.amp_gain
    expected = loop / (output_conductance(p) + p.gds + loop * p.beta)
    print("reference to vout at DC, near 1.5")
    assert gain.real == pytest.approx(expected, rel=1e-6)
    assert gain.real == pytest.approx(1.5, rel=0.01)
    assert psrr.reference_gain(ideal(beta=1.0), LOAD, [STILL_HZ])[0].real == pytest.approx(1.0, rel=0.01)


def test_reference_gain_falls_past_the_loop():
    p = ideal()
    low, high = abs(psrr.reference_gain(p, LOAD, [1.0, 1e6]))
    assert high < low / 5


def test_output_resistance():
    p = ideal()
    expected = 1 / (1 / p.divider_ohm + p.gds + p.gm * p.amp_gain * p.beta)
    print("closed-loop output resistance near 1 / (gm A0 beta)")
    assert psrr.output_resistance(p) == pytest.approx(expected, rel=3e-3)
    assert psrr.output_resistance(ideal(amp_gain=500.0)) == pytest.approx(2 * expected, rel=0.01)
