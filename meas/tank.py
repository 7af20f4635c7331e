import numpy as np


def resonance(frequency, impedance):
    """Frequency of the impedance peak, from a parabola through the three points around it."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=float)
    if frequency.ndim != 1 or frequency.shape != impedance.shape:
        raise ValueError(f"frequency and impedance differ in shape: {frequency.shape} and {impedance.shape}")
    if frequency.size < 3:
        raise ValueError("fewer than three points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ValueError("a point is not finite")
    spacing = np.diff(frequency)
    if np.any(spacing <= 0) or not np.allclose(spacing, spacing[0], rtol=1e-6):
        raise ValueError("the sweep is not linear and increasing")
    peak = int(np.argmax(impedance))
    if peak in (0, frequency.size - 1):
        raise ValueError("no resonance inside the sweep")
    low, mid, high = impedance[peak - 1:peak + 2]
    offset = 0.5 * (low - high) / (low - 2 * mid + high)
    return float(frequency[peak] + offset * spacing[0])


def capacitance_steps(resonances):
    """Rise of the tank capacitance from each code to the next, as a fraction of the lower code's.

    resonances maps code to resonance frequency, for consecutive codes from 0.
    Capacitance goes as 1/f^2 at a fixed coil.
    """
    codes = sorted(resonances)
    if len(codes) < 2 or codes != list(range(len(codes))):
        raise ValueError(f"codes {codes} are not consecutive from 0")
    frequencies = [float(resonances[code]) for code in codes]
    if not all(np.isfinite(frequencies)) or min(frequencies) <= 0:
        raise ValueError("a resonance is not a positive number")
    return {code: (frequencies[code] / frequencies[code + 1]) ** 2 - 1 for code in codes[:-1]}


def smallest_step(steps):
    """Code whose step to the next is the smallest, and that step."""
    if not steps:
        raise ValueError("no steps")
    code = min(steps, key=steps.get)
    return code, steps[code]
