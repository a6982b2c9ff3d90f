# Output noise model

import math

import numpy as np

BAND_HZ = (10.0, 100e3)


class NoiseError(RuntimeError):
    pass


def check_spectrum(frequency, density, what):
    """Frequencies and densities as float arrays, or raise."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    if frequency.dtype.kind not in "fiu" or density.dtype.kind not in "fiu":
        raise NoiseError(f"{what}: not a spectrum of numbers")
    frequency, density = frequency.astype(float), density.astype(float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise NoiseError(f"{what}: {frequency.shape} frequencies against {density.shape} densities")
    if frequency.size < 2:
        raise NoiseError(f"{what}: fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError(f"{what}: holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{what}: frequencies are not positive and rising")
    if np.any(density < 0):
        raise NoiseError(f"{what}: negative density")
    return frequency, density


def integrate(frequency, density, band=BAND_HZ, what="spectrum"):
    """RMS of a density (V/rtHz) over the band, each segment taken as a power law."""
    frequency, density = check_spectrum(frequency, density, what)
    low, high = band
    span = frequency[0] * (1 - 1e-9), frequency[-1] * (1 + 1e-9)
    if not (span[0] <= low < high <= span[1]):
        raise NoiseError(f"{what}: {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, 1e-300))) * 2

    # Integrate each segment of S = a f^b in closed form
    total = 0.0
    for start, stop, power_start, power_stop in zip(points, points[1:], power, power[1:]):
        ratio = math.log(stop / start)
        slope = (power_stop - power_start) / ratio
        value_start, value_stop = math.exp(power_start), math.exp(power_stop)
        if abs(slope + 1) < 1e-6:
            total += value_start * start * ratio
        else:
            total += (value_stop * stop - value_start * start) / (slope + 1)
    return math.sqrt(total)


def shape(frequency, density, gain, what="spectrum"):
    """Density at the output: |gain| times the density, gain an array or a callable of frequency."""
    frequency, density = check_spectrum(frequency, density, what)
    values = gain(frequency) if callable(gain) else gain
    try:
        values = np.broadcast_to(np.asarray(values, dtype=complex), frequency.shape)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{what}: gain is not a number for each frequency ({error})") from None
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{what}: gain holds a value that is not finite")
    return np.abs(values) * density


def output_noise(frequency, inputs, gain, band=BAND_HZ):
    """RMS output noise of each contributor and of their sum, largest first.

    inputs maps a contributor to its density at the loop input (V/rtHz), all on
    the one frequency grid; gain takes the loop input to the output.
    Returns (total, [(name, rms), ...], output density).
    """
    if not inputs:
        raise NoiseError("no noise contributors")
    shaped = {name: shape(frequency, density, gain, name) for name, density in inputs.items()}
    contributors = [(name, integrate(frequency, density, band, name)) for name, density in shaped.items()]
    contributors.sort(key=lambda item: item[1], reverse=True)
    density = np.sqrt(sum(each ** 2 for each in shaped.values()))
    return integrate(frequency, density, band, "total"), contributors, density


def closed_loop_gain(beta, loop_gain):
    """vout / vref_f from the divider ratio and the loop gain T, as (1 / beta) T / (1 + T)."""
    if not isinstance(beta, (int, float)) or not 0 < beta < 1:
        raise NoiseError(f"divider ratio {beta!r} is not between 0 and 1")

    def gain(frequency):
        value = np.asarray(loop_gain(np.asarray(frequency, dtype=float)), dtype=complex)
        return value / (1 + value) / beta
    return gain
