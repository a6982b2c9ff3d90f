# Rational fits of AC responses

import numpy as np


class FitError(ValueError):
    pass


def check_curve(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise FitError(f"curve has {frequency.size} frequencies and {response.size} values")
    if frequency.size < 4:
        raise FitError("curve holds fewer than four points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise FitError("curve holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("curve frequencies are not positive and rising")
    if np.any(response == 0):
        raise FitError("curve holds a zero response")
    return frequency, response


def polynomial(coefficients, x):
    """Sum of coefficients[k] x**k."""
    return sum(coefficient * x ** power for power, coefficient in enumerate(coefficients))


def fit_rational(frequency, response, zeros, poles, iterations=30):
    """Gain, zero and pole frequencies (Hz) of gain (1 + s/wz)... / (1 + s/wp)... fitted to a complex curve.

    Sanathanan-Koerner iteration on the relative error. Every zero and pole
    must come out real and in the left half plane.
    """
    frequency, response = check_curve(frequency, response)
    scale = np.sqrt(frequency[0] * frequency[-1])
    x = 1j * frequency / scale
    weight = 1 / abs(response)
    previous = np.ones_like(x)
    for _ in range(iterations):
        # N(x) - H D(x) = H, with D = 1 + a1 x + ..., divided by the last D
        columns = [x ** power for power in range(zeros + 1)]
        columns += [-response * x ** power for power in range(1, poles + 1)]
        matrix = np.array(columns).T * (weight / previous)[:, None]
        target = response * weight / previous
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        current = polynomial(denominator, x)
        if np.allclose(current, previous, rtol=1e-12, atol=0):
            break
        previous = current

    gain = numerator[0]
    zero_hz = roots_hz(numerator, scale, "zero")
    pole_hz = roots_hz(denominator, scale, "pole")
    return gain, zero_hz, pole_hz


def roots_hz(coefficients, scale, what):
    if len(coefficients) == 1:
        return []
    found = np.roots(coefficients[::-1])
    if len(found) != len(coefficients) - 1:
        raise FitError(f"fitted {what}s lost their leading term")
    if np.any(abs(found.imag) > 1e-6 * abs(found)) or np.any(found.real >= 0):
        raise FitError(f"fitted {what}s {found * scale} are not real and in the left half plane")
    return sorted(float(-root.real * scale) for root in found)


def rational(frequency, gain, zero_hz, pole_hz):
    """gain (1 + s/wz)... / (1 + s/wp)... at the frequencies."""
    f = np.asarray(frequency, dtype=float)
    value = gain * np.ones(f.shape, dtype=complex)
    for zero in zero_hz:
        value *= 1 + 1j * f / zero
    for pole in pole_hz:
        value /= 1 + 1j * f / pole
    return value


def fit_error(model, measured):
    """Largest magnitude error (dB) and phase error (degrees) of a model against a measured curve."""
    model = np.asarray(model, dtype=complex)
    measured = np.asarray(measured, dtype=complex)
    ratio = model / measured
    return float(np.max(abs(20 * np.log10(abs(ratio))))), float(np.max(abs(np.degrees(np.angle(ratio)))))
