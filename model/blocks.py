# PSRR model parameters from block AC curves

import numpy as np

from model.fit import FitError, check_curve, fit_error, fit_rational, rational
from model.psrr import HIGH_HZ


def lowest(values):
    return complex(np.asarray(values)[0])


def real(values):
    """Plain floats, for parameters that numpy computed."""
    return {name: float(value) for name, value in values.items()}


def at_frequency(frequency, values, hz):
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(abs(frequency - hz)))
    if abs(frequency[index] / hz - 1) > 1e-6:
        raise FitError(f"curve has no point at {hz:g} Hz")
    return complex(np.asarray(values)[index])


def fit_checks(name, frequency, model, measured):
    """Largest error over the curve and the error at 100 kHz, magnitude in dB and phase in degrees."""
    largest_db, largest_deg = fit_error(model, measured)
    ratio = at_frequency(frequency, model, HIGH_HZ) / at_frequency(frequency, measured, HIGH_HZ)
    return {f"fit_{name}_db": largest_db, f"fit_{name}_deg": largest_deg,
            f"fit_{name}_100k_db": abs(20 * np.log10(abs(ratio)))}


def pass_device(frequency, gate_drain, gate_gate, drain_drain, drain_gate):
    """gm, gds and capacitances from the currents into the vout and pgate sources.

    Each pair is (current into the vout source, current into the pgate source)
    per volt on pgate, then per volt on vout, with ngspice's sign (current
    entering a source's + node counts positive).
    """
    for curve in (gate_drain, gate_gate, drain_drain, drain_gate):
        check_curve(frequency, curve)
    w = 2 * np.pi * HIGH_HZ
    gate_total = -at_frequency(frequency, gate_gate, HIGH_HZ).imag / w
    cgd = at_frequency(frequency, drain_gate, HIGH_HZ).imag / w
    drain_total = -at_frequency(frequency, drain_drain, HIGH_HZ).imag / w
    parameters = {
        "gm": -lowest(gate_drain).real,
        "gds": -lowest(drain_drain).real,
        "cgs": gate_total - cgd,
        "cgd": cgd,
        "cdb": drain_total - cgd,
    }
    for name in ("gm", "gds", "cgs", "cgd"):
        if not parameters[name] > 0:
            raise FitError(f"pass device {name} = {parameters[name]:.4g} is not positive")
    return real(parameters)


def amplifier(frequency, fb_ea, vio_ea):
    """Gain, poles and lag zero from fb to ea, and the input-referred supply error."""
    frequency, fb_ea = check_curve(frequency, fb_ea)
    frequency, vio_ea = check_curve(frequency, vio_ea)
    gain, zeros, poles = fit_rational(frequency, fb_ea, 1, 2)
    if not poles[0] < zeros[0] < poles[1]:
        raise FitError(f"amplifier fit has no lag-lead shape: poles {poles} Hz, zero {zeros} Hz")
    parameters = {"amp_gain": gain, "amp_pole_hz": poles[0], "lag_zero_hz": zeros[0], "ea_pole_hz": poles[1]}
    model = rational(frequency, gain, zeros, poles)
    checks = fit_checks("amplifier", frequency, model, fb_ea)

    # Read e0 at the lowest frequency, then fit wt to the relative error
    error = (1 - vio_ea) / fb_ea
    supply_error = lowest(error).real
    s = 2j * np.pi * frequency
    weight = 1 / abs(error)
    residual = (error - supply_error) * weight
    slope = np.sum((np.conj(s * weight) * residual).real) / np.sum(abs(s * weight) ** 2)
    if not slope > 0:
        raise FitError(f"ea capacitance term {slope:.4g} s is not positive")
    parameters["amp_supply_error"] = supply_error
    parameters["amp_unity_hz"] = 1 / (2 * np.pi * slope)
    model_supply = 1 - model * (supply_error + s * slope)
    checks.update(fit_checks("amplifier_supply", frequency, 1 - model_supply, 1 - vio_ea))
    return real(parameters), real(checks)


def gate(frequency, fb_ea, fb_pgate, vio_ea, vio_pgate, cgs):
    """Follower gain and gate pole, and the gate's own coupling to vio with ea still."""
    for curve in (fb_ea, fb_pgate, vio_ea, vio_pgate):
        check_curve(frequency, curve)
    frequency = np.asarray(frequency, dtype=float)
    measured_follower = fb_pgate / fb_ea
    gain, _, poles = fit_rational(frequency, measured_follower, 0, 1)
    parameters = {"follower_gain": gain, "gate_pole_hz": poles[0]}
    checks = fit_checks("follower", frequency, rational(frequency, gain, [], poles), measured_follower)

    # K(s) = (K0 + s Cgs/G) / (1 + s/wg): K0 at the lowest frequency, Cgs/G fitted to the relative error
    coupling = vio_pgate - measured_follower * vio_ea
    s = 2j * np.pi * frequency
    tau = 1 / (2 * np.pi * poles[0])
    k0 = lowest(coupling).real
    residual = coupling * (1 + s * tau) - k0
    weight = 1 / abs(coupling)
    slope = np.sum((np.conj(s * weight) * residual * weight).real) / np.sum(abs(s * weight) ** 2)
    if not slope > 0:
        raise FitError(f"gate coupling to vio has slope {slope:.4g} s, not positive")
    parameters["gate_supply_coupling"] = k0
    parameters["gate_conductance"] = cgs / slope
    model_coupling = (k0 + s * slope) / (1 + s * tau)
    checks.update(fit_checks("gate_supply", frequency, model_coupling, coupling))
    return real(parameters), real(checks)


def reference_filter(frequency, fb_pgate, vref_pgate):
    """vref's gain into the amplifier against fb's, one pole for the RC filter."""
    frequency, fb_pgate = check_curve(frequency, fb_pgate)
    frequency, vref_pgate = check_curve(frequency, vref_pgate)
    measured = -vref_pgate / fb_pgate
    gain, _, poles = fit_rational(frequency, measured, 0, 1)
    checks = fit_checks("filter", frequency, rational(frequency, gain, [], poles), measured)
    return real({"filter_gain": gain, "filter_pole_hz": poles[0]}), real(checks)


def reference(frequency, vout_vref, vout_current, vio_vref, filter_pole_hz):
    """The core's pull by vout and by vio, and its load on vout, read at the lowest frequency.

    Both pulls reach the amplifier through the reference filter, so each is
    checked against its curve up to the filter pole only.
    """
    frequency, vout_vref = check_curve(frequency, vout_vref)
    frequency, vout_current = check_curve(frequency, vout_current)
    frequency, vio_vref = check_curve(frequency, vio_vref)
    parameters = {
        "reference_vout_gain": lowest(vout_vref).real,
        "reference_supply_gain": lowest(vio_vref).real,
        "reference_load": -lowest(vout_current).real,
    }
    band = frequency <= filter_pole_hz
    checks = {}
    for name, curve in (("reference_vout", vout_vref), ("reference_supply", vio_vref)):
        largest_db, largest_deg = fit_error(np.full(band.sum(), lowest(curve).real), curve[band])
        checks[f"fit_{name}_db"] = largest_db
        checks[f"fit_{name}_deg"] = largest_deg
    return real(parameters), real(checks)


def divider(frequency, fb, current):
    """Feedback ratio and string resistance at the lowest frequency."""
    frequency, fb = check_curve(frequency, fb)
    frequency, current = check_curve(frequency, current)
    beta = lowest(fb).real
    conductance = -lowest(current).real
    if not 0 < beta < 1 or not conductance > 0:
        raise FitError(f"divider ratio {beta:.4g} or conductance {conductance:.4g} S is out of range")
    return real({"beta": beta, "divider_ohm": 1 / conductance})
