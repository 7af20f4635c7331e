import re
from pathlib import Path

import numpy as np
import skrf

UNITS = ("hz", "khz", "mhz", "ghz")


def read(path):
    """Read a two-port Touchstone file (as written by ngspice wrs2p) into a skrf.Network."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"touchstone file not found: {path}")

    # skrf takes data before the option line, a second option line, Y-parameters or a
    # negative reference, and drops points out of order, all without a word
    options = None
    frequencies = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if options is not None:
                raise ValueError(f"{path}:{number}: second option line")
            options = _options(path, number, line)
            continue
        if options is None:
            raise ValueError(f"{path}:{number}: data before the option line")
        fields = line.split()
        if len(fields) != 9:
            raise ValueError(f"{path}:{number}: {len(fields)} numbers, a two-port line has 9")
        try:
            frequencies.append(float(fields[0]))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line}'") from None
        if len(frequencies) > 1 and frequencies[-1] <= frequencies[-2]:
            raise ValueError(f"{path}:{number}: frequencies are not strictly increasing")
    if options is None:
        raise ValueError(f"{path}: no option line ('# Hz S RI R 50')")
    if not frequencies:
        raise ValueError(f"{path}: no data")

    try:
        network = skrf.Network(str(path))
    except (ValueError, IndexError) as error:
        raise ValueError(f"{path}: not a two-port Touchstone file ({error})") from None
    if network.nports != 2 or len(network.f) != len(frequencies):
        raise ValueError(f"{path}: read {len(network.f)} points of a {network.nports}-port, "
                         f"the file has {len(frequencies)} two-port lines")
    if not np.all(np.isfinite(network.s)):
        raise ValueError(f"{path}: value is not finite")
    network.name = path.stem
    return network


def _options(path, number, line):
    fields = line[1:].lower().split()
    unit, parameter, form, z0 = "ghz", "s", "ma", 50.0
    position = 0
    while position < len(fields):
        field = fields[position]
        if field in UNITS:
            unit = field
        elif field in ("s", "y", "z", "h", "g"):
            parameter = field
        elif field in ("ri", "ma", "db"):
            form = field
        elif field == "r" and position + 1 < len(fields):
            position += 1
            try:
                z0 = float(fields[position])
            except ValueError:
                raise ValueError(f"{path}:{number}: bad reference resistance in '{line}'") from None
        else:
            raise ValueError(f"{path}:{number}: unknown option '{field}' in '{line}'")
        position += 1
    if parameter != "s":
        raise ValueError(f"{path}:{number}: {parameter.upper()}-parameters, only S is read")
    if not z0 > 0:
        raise ValueError(f"{path}:{number}: reference resistance must be positive")
    return unit, form, z0


def _index(network, param):
    match = re.fullmatch(r"[sS]([1-9])([1-9])", str(param))
    if not match:
        raise ValueError(f"parameter '{param}' is not of the form 'S21'")
    row, column = int(match[1]) - 1, int(match[2]) - 1
    if max(row, column) >= network.nports:
        raise ValueError(f"parameter '{param}' does not exist in a {network.nports}-port")
    return row, column


def _check_band(network, f_lo, f_hi):
    first, last = network.f[0], network.f[-1]
    for value in (f_lo, f_hi):
        if not np.isfinite(value) or value < first or value > last:
            raise ValueError(f"frequency {value:.6g} Hz is outside the data "
                             f"({first:.6g} to {last:.6g} Hz)")
    if f_lo > f_hi:
        raise ValueError(f"band edges swapped: {f_lo:.6g} Hz above {f_hi:.6g} Hz")


def _band(network, f_lo, f_hi):
    # Data points inside the band plus both edges, interpolated linearly in complex.
    _check_band(network, f_lo, f_hi)
    freq = network.f
    inside = (freq > f_lo) & (freq < f_hi)
    points = np.concatenate(([f_lo], freq[inside], [f_hi]))
    s = np.empty((len(points), network.nports, network.nports), dtype=complex)
    for row in range(network.nports):
        for column in range(network.nports):
            trace = network.s[:, row, column]
            s[:, row, column] = (np.interp(points, freq, trace.real)
                                 + 1j * np.interp(points, freq, trace.imag))
    return points, s


def _db(magnitude):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(magnitude)


def s_db(network, param, freq_hz):
    """|Sij| in dB at one frequency, interpolated linearly in complex."""
    row, column = _index(network, param)
    _, s = _band(network, freq_hz, freq_hz)
    return float(_db(abs(s[0, row, column])))


def worst_db(network, param, f_lo, f_hi):
    """Largest |Sij| in dB over [f_lo, f_hi], edges included."""
    row, column = _index(network, param)
    _, s = _band(network, f_lo, f_hi)
    return float(_db(np.max(np.abs(s[:, row, column]))))


def mu(s):
    """Edwards-Sinsky mu (load side), (1 - |S11|^2) / (|S22 - conj(S11) det S| + |S12 S21|)."""
    s = np.asarray(s)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    det = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * det) + np.abs(s12 * s21))


def mu_min(network, f_lo, f_hi):
    """Smallest Edwards-Sinsky mu (not mu') over [f_lo, f_hi], edges included."""
    if network.nports != 2:
        raise ValueError(f"mu needs a two-port, got {network.nports} ports")
    _, s = _band(network, f_lo, f_hi)
    with np.errstate(divide="ignore", invalid="ignore"):
        values = mu(s)
    if np.any(np.isnan(values)):
        raise ValueError("mu is undefined in the band (|S11| = 1 with a vanishing denominator)")
    return float(np.min(values))


def best(values):
    """Index of the largest value, the first one on an exact tie."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"values are not numbers: {values!r}") from None
    if array.ndim != 1:
        raise ValueError(f"values must be a flat sequence, got shape {array.shape}")
    if array.size == 0:
        raise ValueError("no values to choose from")
    if np.any(np.isnan(array)):
        raise ValueError(f"NaN among the values at index {int(np.argmax(np.isnan(array)))}")
    return int(np.argmax(array))
