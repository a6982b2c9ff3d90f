# Supply rejection of the regulation loop

import math
from dataclasses import dataclass, fields

import numpy as np

# 20 points a decade, 1 Hz to 1 MHz, as ngspice's 'ac dec 20 1 1meg'
FREQUENCIES = np.logspace(0, 6, 121)
DC_HZ = 1.0
HIGH_HZ = 1e5


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class PsrrParameters:
    """Small-signal parameters at 10 mA, in SI units, each from a block simulation."""

    # pass device, bulk at vio
    gm: float
    gds: float
    cgs: float
    cgd: float
    cdb: float

    # error amplifier, fb to ea
    amp_gain: float
    amp_pole_hz: float
    lag_zero_hz: float
    ea_pole_hz: float
    amp_supply_error: float
    amp_unity_hz: float

    # buffer and pass gate
    follower_gain: float
    gate_pole_hz: float
    gate_conductance: float
    gate_supply_coupling: float

    # feedback and reference
    beta: float
    divider_ohm: float
    reference_load: float
    reference_vout_gain: float
    reference_supply_gain: float
    filter_gain: float
    filter_pole_hz: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {item.name} is not a finite number: {value!r}")
        positive = ("gm", "gds", "cgs", "amp_gain", "amp_pole_hz", "lag_zero_hz", "ea_pole_hz", "amp_unity_hz",
                    "follower_gain", "gate_pole_hz", "gate_conductance", "beta", "divider_ohm",
                    "filter_pole_hz")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ModelError(f"parameter {name} must be positive, not {getattr(self, name)!r}")


UNITS = {
    "gm": "S", "gds": "S", "cgs": "F", "cgd": "F", "cdb": "F",
    "amp_gain": "V/V", "amp_pole_hz": "Hz", "lag_zero_hz": "Hz", "ea_pole_hz": "Hz",
    "amp_supply_error": "V/V", "amp_unity_hz": "Hz",
    "follower_gain": "V/V", "gate_pole_hz": "Hz", "gate_conductance": "S", "gate_supply_coupling": "V/V",
    "beta": "V/V", "divider_ohm": "Ohm", "reference_load": "S",
    "reference_vout_gain": "V/V", "reference_supply_gain": "V/V",
    "filter_gain": "V/V", "filter_pole_hz": "Hz",
}


@dataclass(frozen=True)
class Load:
    """Bench load on vout: a resistor beside the output capacitor and its ESR."""

    resistance: float
    capacitance: float
    esr: float

    def __post_init__(self):
        for name in ("resistance", "capacitance", "esr"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
                    or not math.isfinite(value):
                raise ModelError(f"load {name} must be a positive number, not {value!r}")


def laplace(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ModelError("frequencies must be positive and finite")
    return 2j * np.pi * frequency


def omega(hz):
    return 2 * np.pi * hz


# Error amplifier

def amplifier_gain(p, s):
    """fb to ea: A0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2))."""
    return (p.amp_gain * (1 + s / omega(p.lag_zero_hz))
            / ((1 + s / omega(p.amp_pole_hz)) * (1 + s / omega(p.ea_pole_hz))))


def amplifier_supply_gain(p, s):
    """vio to ea, both inputs still.

    The lag network returns ea to vio and the ea node's own capacitance
    returns it to ground, so the share of vio that ea misses is the
    amplifier's gain times an input-referred error:
        1 - H_ea = A_ea (e0 + s/wt),  wt = gm_in / C_ea
    """
    return 1 - amplifier_gain(p, s) * (p.amp_supply_error + s / omega(p.amp_unity_hz))


# Buffer and pass gate

def follower(p, s):
    """ea to pgate."""
    return p.follower_gain / (1 + s / omega(p.gate_pole_hz))


def gate_supply_coupling(p, s):
    """vio to pgate with ea still: the buffer's bias, and Cgs of the pass device, which returns to vio."""
    return (p.gate_supply_coupling + s * p.cgs / p.gate_conductance) / (1 + s / omega(p.gate_pole_hz))


def gate_gain(p, s):
    """A(s), fb to pgate."""
    return follower(p, s) * amplifier_gain(p, s)


def gate_supply_gain(p, s):
    """H_vio(s), vio to pgate, fb and vref_f still."""
    return follower(p, s) * amplifier_supply_gain(p, s) + gate_supply_coupling(p, s)


# Reference

def reference_filter(p, s):
    """vref to the amplifier, as a part of fb's gain: the RC filter before the + input."""
    return p.filter_gain / (1 + s / omega(p.filter_pole_hz))


def vref_from_vout(p, s):
    """vout to vref_f: the core runs from vout."""
    return reference_filter(p, s) * p.reference_vout_gain


def vref_from_supply(p, s):
    """vio to vref_f, through the start-up and bias blocks that touch the core."""
    return reference_filter(p, s) * p.reference_supply_gain


# Whole loop

def load_admittance(p, load, s):
    """Bench resistor, output capacitor with its ESR, divider and reference."""
    return (1 / load.resistance + 1 / (load.esr + 1 / (s * load.capacitance))
            + 1 / p.divider_ohm + p.reference_load)


def psrr(p, load, frequency=FREQUENCIES):
    """vout/vio at each frequency.

    Pass device current into vout, its bulk at vio:
        i = gm (vio - vg) + gds (vio - vout) + s Cgd (vg - vout) + s Cdb (vio - vout)
    Gate, through the amplifier and the buffer:
        vg = H_vio vio + A (beta vout - vref_f),  vref_f = k_out vout + k_vio vio
    Output node: i = Y vout. With H = H_vio - A k_vio and b = beta - k_out,
        vout/vio = (gm (1 - H) + gds + s Cdb + s Cgd H) / (Y + gds + s (Cgd + Cdb) + (gm - s Cgd) A b)
    """
    s = laplace(frequency)
    gain = gate_gain(p, s)
    supply = gate_supply_gain(p, s) - gain * vref_from_supply(p, s)
    feedback = p.beta - vref_from_vout(p, s)
    numerator = p.gm * (1 - supply) + p.gds + s * p.cdb + s * p.cgd * supply
    denominator = (load_admittance(p, load, s) + p.gds + s * (p.cgd + p.cdb)
                   + (p.gm - s * p.cgd) * gain * feedback)
    return numerator / denominator


def loop_gain(p, load, frequency=FREQUENCIES):
    """Gain around the regulation loop, opened at the pass gate."""
    s = laplace(frequency)
    output = 1 / (load_admittance(p, load, s) + p.gds + s * (p.cgd + p.cdb))
    return (p.gm - s * p.cgd) * output * gate_gain(p, s) * (p.beta - vref_from_vout(p, s))


def reference_gain(p, load, frequency=FREQUENCIES):
    """vout per volt at the amplifier's + input, for the noise of the reference and the amplifier.

    A source at vref_f drives the gate as -fb does, so with vio still
        vout (Y + gds + s (Cgd + Cdb)) = (gm - s Cgd) A (vref_n - b vout)
    """
    s = laplace(frequency)
    output = load_admittance(p, load, s) + p.gds + s * (p.cgd + p.cdb)
    drive = (p.gm - s * p.cgd) * gate_gain(p, s)
    return drive / (output + drive * (p.beta - vref_from_vout(p, s)))


def output_resistance(p):
    """Closed-loop output resistance at DC (1 Hz), without the bench load."""
    s = laplace([DC_HZ])
    internal = 1 / p.divider_ohm + p.reference_load + p.gds + s * (p.cgd + p.cdb)
    return float(abs(1 / (internal + (p.gm - s * p.cgd) * gate_gain(p, s) * (p.beta - vref_from_vout(p, s))))[0])


def rejection_db(ratio):
    """PSRR as a positive rejection in dB."""
    ratio = np.asarray(ratio, dtype=complex)
    if not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
        raise ModelError("supply gain is zero or not finite")
    return -20 * np.log10(abs(ratio))


def figures(p, load):
    """Rejection at DC (1 Hz) and at 100 kHz, in dB."""
    dc, high = rejection_db(psrr(p, load, [DC_HZ, HIGH_HZ]))
    return {"dc_db": float(dc), "100k_db": float(high)}


def largest_error_db(model_db, transistor_db):
    """Largest |model - transistors| over matching cases, in dB."""
    if not model_db or set(model_db) != set(transistor_db):
        raise ModelError(f"model cases {sorted(model_db)} and transistor cases {sorted(transistor_db)} differ")
    errors = []
    for case in sorted(model_db):
        model, transistors = model_db[case], transistor_db[case]
        for value in (model, transistors):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"rejection at {case} is not a finite number: {value!r}")
        errors.append(abs(model - transistors))
    return max(errors)
