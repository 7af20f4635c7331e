import math
from collections.abc import Mapping

import numpy as np
from scipy import optimize

CARRIER = 2.44e9
CODES = tuple(range(16))
BITS = 4
# output levels; level 7 has every slice on and is the reference of the others
LEVELS = tuple(range(8))
FULL = 7

# every parameter of parlo_env, in the order of its card
NAMES = ("vdd", "g0", "q0", "c0", "cfix", "cb0", "cb1", "cb2", "cb3", "gsw", "asat", "prapp",
         "ktank", "tauenv", "gl0", "gl1", "gl2", "gl3", "gl4", "gl5", "gl6", "vdet0", "kdet", "kdet2",
         "taudet", "vrst", "taurst", "csamp", "ron", "roff", "voff", "vwidth", "s11a", "s11b", "r22",
         "q22", "c22")


def _real(name, values, minimum=1, count=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} are not numbers: {values!r}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a flat sequence, got shape {array.shape}")
    if count is not None and array.size != count:
        raise ValueError(f"{name} hold {array.size} values, {count} are needed")
    if array.size < minimum:
        raise ValueError(f"{name} hold {array.size} values, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} hold a value that is not finite")
    return array


def _complex(name, values, count):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError(f"{name} are not numbers: {values!r}") from None
    if array.ndim != 1 or array.size != count:
        raise ValueError(f"{name} hold {array.size} values, {count} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} hold a value that is not finite")
    return array


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return float(value)


def _codes(codes, count=None):
    try:
        values = [int(code) for code in codes]
    except (TypeError, ValueError):
        raise ValueError(f"codes are not integers: {codes!r}") from None
    if any(value != code for value, code in zip(values, codes)):
        raise ValueError(f"codes are not integers: {codes!r}")
    if count is not None and len(values) != count:
        raise ValueError(f"{len(values)} codes given, exactly {count} are needed")
    if len(set(values)) != len(values):
        raise ValueError(f"a code repeats in {values}")
    if any(value not in CODES for value in values):
        raise ValueError(f"codes {values} are not all within 0 to 15")
    return np.array(values)


def _per_code(name, values, codes):
    """Values aligned with codes, from a sequence in the same order or a mapping by code."""
    if isinstance(values, Mapping):
        missing = [int(code) for code in codes if int(code) not in values]
        if missing:
            raise ValueError(f"{name} has no value at codes {missing}")
        values = [values[int(code)] for code in codes]
    return _real(name, values, count=len(codes))


def bits(code):
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


# BANK

def bank(resonances, inductance):
    """Fixed capacitance and bit weights from the tank's resonance at every code.

    C = 1 / ((2 pi f)^2 L) at each code, fitted by least squares as
    cfix + sum cb_k bit_k. lsb is the slope of a line through the fitted
    capacitances against code, step the sweep's own mean step between codes.
    """
    if not isinstance(resonances, Mapping):
        raise ValueError("resonances must map each code to its frequency")
    if sorted(resonances) != list(CODES):
        raise ValueError(f"resonances are given at codes {sorted(resonances)}, all 16 are needed")
    inductance = _positive("inductance", inductance)
    frequency = _real("resonances", [resonances[code] for code in CODES], count=len(CODES))
    if np.any(frequency <= 0):
        raise ValueError("a resonance is not positive")
    if np.any(np.diff(frequency) >= 0):
        code = int(np.argmax(np.diff(frequency) >= 0))
        raise ValueError(f"resonance does not fall from code {code} to {code + 1}: "
                         f"{frequency[code] / 1e9:.4f} to {frequency[code + 1] / 1e9:.4f} GHz")
    capacitance = 1 / ((2 * np.pi * frequency) ** 2 * inductance)

    design = np.column_stack([np.ones(len(CODES))] + [[bits(code)[bit] for code in CODES]
                                                      for bit in range(BITS)])
    weights, *_ = np.linalg.lstsq(design, capacitance, rcond=None)
    fitted = design @ weights
    codes = np.array(CODES, dtype=float)
    lsb = np.polyfit(codes, fitted, 1)[0]
    result = {"cfix": float(weights[0])}
    result.update({f"cb{bit}": float(weights[bit + 1]) for bit in range(BITS)})
    if min(result[f"cb{bit}"] for bit in range(BITS)) <= 0:
        raise ValueError("a bank bit adds no capacitance")
    result.update({
        "lsb": float(lsb),
        "step": float((capacitance[-1] - capacitance[0]) / (len(CODES) - 1)),
        "rms": float(np.sqrt(np.mean((fitted - capacitance) ** 2))),
        "swept": {code: float(value) for code, value in zip(CODES, capacitance)},
    })
    return result


def capacitance(parameters, code):
    """Tank capacitance of the model at a code."""
    return parameters["cfix"] + sum(parameters[f"cb{bit}"] * level
                                    for bit, level in enumerate(bits(code)))


# GAIN AGAINST CODE

def _tank(g0, q0, c0, gsw, codes, capacitances):
    return g0 / (1 + gsw * codes + 1j * q0 * (capacitances / c0 - 1))


def gain(codes, s21, capacitance):
    """g0, q0, c0 and gsw of G = g0 / |1 + j q0 (C/c0 - 1) + gsw code| from four codes.

    The tank's admittance at the carrier is linear in its capacitance, so the
    detuning term is linear in C. With complex S21 the fit also takes a constant
    phase (returned as phase, radians). Magnitudes alone fix the parameters only
    weakly, because C is nearly linear in code and a constant rotation of the
    admittance then leaves |S21| almost unchanged.
    """
    codes = _codes(codes, count=4)
    capacitances = _per_code("capacitance", capacitance, codes)
    if np.any(capacitances <= 0):
        raise ValueError("a capacitance is not positive")
    if len(set(capacitances)) != len(capacitances):
        raise ValueError("two codes have the same capacitance")
    measured = np.asarray(s21)
    scale = float(np.mean(capacitances))
    if np.iscomplexobj(measured):
        return _gain_fit(codes, _complex("S21", measured, 4), capacitances, scale, True)
    measured = _real("S21", measured, count=4)
    if np.any(measured <= 0):
        raise ValueError("an S21 magnitude is not positive")
    return _gain_fit(codes, measured.astype(complex), capacitances, scale, False)


def _gain_result(g0, q0, c0, gsw, phase, codes, capacitances, measured):
    if not (g0 > 0 and q0 > 0 and c0 > 0):
        raise ValueError(f"the fit gives g0 {g0:.4g}, q0 {q0:.4g}, c0 {c0:.4g}: not a tank")
    model = np.abs(_tank(g0, q0, c0, gsw, codes, capacitances))
    residual = 20 * np.log10(model / np.abs(measured))
    return {"g0": float(g0), "q0": float(q0), "c0": float(c0), "gsw": float(gsw),
            "phase": float(phase), "residual_db": float(np.max(np.abs(residual)))}


# A loss that is all switch and none fixed fits a few codes as well as a tank does,
# with q0 and gsw running off together, so both are held to what a tank at T can have:
# a loaded Q from 0.1 to 20 and a switch loss of -6% to +20% of the total a code.
GAIN_BOUNDS = ([0.1, 1e-3, -1 / (max(CODES) + 1)], [20.0, np.inf, 0.2])


def _gain_fit(codes, measured, capacitances, scale, with_phase):
    # The complex scale g0 exp(j phase) is solved in closed form for each tank
    # (q0, c0, gsw), so the search runs over three real parameters from a grid of
    # starting points.
    relative = capacitances / scale

    def logs(x):
        shape = 1 / (1 + x[2] * codes + 1j * x[0] * (relative / x[1] - 1))
        ratio = np.log((measured / shape) / (measured[0] / shape[0]))
        return ratio if with_phase else ratio.real

    def residual(x):
        ratio = logs(x) - np.mean(logs(x))
        return np.concatenate([ratio.real, ratio.imag]) if with_phase else ratio

    best = None
    for q0 in (0.5, 1.5, 4.0):
        for c0 in (relative.min(), 1.0, relative.max()):
            solution = optimize.least_squares(residual, [q0, c0, 0.0], bounds=GAIN_BOUNDS,
                                              x_scale=[1.0, 0.1, 0.01], xtol=1e-15, ftol=1e-15,
                                              gtol=1e-15, max_nfev=2000)
            if best is None or solution.cost < best.cost:
                best = solution
    q0, c0, gsw = best.x
    shape = 1 / (1 + gsw * codes + 1j * q0 * (relative / c0 - 1))
    factor = np.exp(np.mean(logs(best.x))) * measured[0] / shape[0]
    phase = float(np.angle(factor)) if with_phase else 0.0
    result = _gain_result(abs(factor), q0, c0 * scale, gsw, phase, codes, capacitances, measured)
    lower, upper = GAIN_BOUNDS
    result["bounded"] = [name for index, name in ((0, "q0"), (2, "gsw"))
                         if min(best.x[index] - lower[index], upper[index] - best.x[index])
                         < 1e-6 * (upper[index] - lower[index])]
    return result


def s21_db(parameters, codes=CODES, level=FULL):
    """|S21| of the model in dB at each code and one output level."""
    relative = level_gain(parameters, level)
    result = {}
    for code in _codes(codes):
        value = _tank(parameters["g0"], parameters["q0"], parameters["c0"], parameters["gsw"],
                      code, capacitance(parameters, code))
        result[int(code)] = float(20 * np.log10(abs(value)) + relative)
    return result


def disagreement(model, transistor):
    """Code and signed difference (model less transistor) of the largest magnitude."""
    if not (isinstance(model, Mapping) and isinstance(transistor, Mapping)):
        raise ValueError("both sides must map code to value")
    if sorted(model) != sorted(transistor) or not model:
        raise ValueError(f"codes differ: model {sorted(model)}, transistors {sorted(transistor)}")
    codes = sorted(model)
    difference = (_real("model values", [model[code] for code in codes])
                  - _real("transistor values", [transistor[code] for code in codes]))
    worst = int(np.argmax(np.abs(difference)))
    return codes[worst], float(difference[worst])


# OUTPUT LEVELS

def levels(s21_db):
    """Gain of each level relative to level 7 in dB, gl0 to gl6, from S21 in dB at every level.

    The levels share the tank and the best code, so S21 at one code gives them all.
    """
    if not isinstance(s21_db, Mapping):
        raise ValueError("S21 must map each output level to its value in dB")
    if sorted(s21_db) != list(LEVELS):
        raise ValueError(f"S21 is given at levels {sorted(s21_db)}, all 8 are needed")
    values = _real("S21 values", [s21_db[level] for level in LEVELS], count=len(LEVELS))
    return {f"gl{level}": float(values[level] - values[FULL]) for level in LEVELS[:-1]}


def level_gain(parameters, level):
    """Gain of the model at an output level relative to level 7, dB."""
    if level not in LEVELS or int(level) != level:
        raise ValueError(f"output level must be an integer from 0 to 7, got {level!r}")
    return 0.0 if level == FULL else float(parameters[f"gl{int(level)}"])


# COMPRESSION

def _rapp(amplitude, asat, smoothness):
    return amplitude / (1 + (amplitude / asat) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def rapp(inputs, outputs):
    """Small-signal gain, asat and prapp of out = g a / (1 + (g a / asat)^(2p))^(1/(2p))."""
    inputs = _real("input amplitudes", inputs, minimum=4)
    outputs = _real("output amplitudes", outputs, count=inputs.size)
    if np.any(inputs <= 0) or np.any(outputs <= 0):
        raise ValueError("an amplitude is not positive")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("an input amplitude repeats")
    if np.any(np.diff(outputs) <= 0):
        raise ValueError("the output does not rise with the input")
    gain_start = outputs[0] / inputs[0]
    compression = gain_start * inputs / outputs
    if 20 * np.log10(compression[-1]) < 0.3:
        raise ValueError(f"the sweep reaches {20 * np.log10(compression[-1]):.3f} dB of compression, "
                         "too little to fix the saturation")
    asat_start = gain_start * inputs[-1] / math.sqrt(compression[-1] ** 2 - 1)

    def residual(x):
        return np.log(_rapp(math.exp(x[0]) * inputs, math.exp(x[1]), math.exp(x[2])) / outputs)

    solution = optimize.least_squares(residual, [math.log(gain_start), math.log(asat_start), 0.0],
                                      bounds=([-np.inf, -np.inf, math.log(0.2)],
                                              [np.inf, np.inf, math.log(20)]),
                                      xtol=1e-14, ftol=1e-14, gtol=1e-14)
    gain_fit, asat, smoothness = np.exp(solution.x)
    return {"gain": float(gain_fit), "asat": float(asat), "prapp": float(smoothness),
            "residual_db": float(20 / math.log(10) * np.max(np.abs(solution.fun)))}


# DETECTOR

def settling(time, values):
    """Time constant, start and final level of a first-order approach over a trace."""
    time = _real("times", time, minimum=5)
    values = _real("levels", values, count=time.size)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    span = time[-1] - time[0]
    first, last = values[0], values[-1]
    if abs(last - first) < 1e-6:
        raise ValueError("the level does not move over the trace")

    # starting time constant from the 63% point
    moved = (values - first) / (last - first)
    reached = np.flatnonzero(moved >= 1 - math.exp(-1))
    tau_start = max(time[reached[0]] - time[0], span / 100) if reached.size else span

    def residual(x):
        return x[1] + (x[0] - x[1]) * np.exp(-(time - time[0]) / x[2]) - values

    solution = optimize.least_squares(residual, [first, last, tau_start],
                                      bounds=([-np.inf, -np.inf, span / 1e4], np.inf),
                                      x_scale=[abs(last - first), abs(last - first), tau_start],
                                      xtol=1e-12, ftol=1e-12)
    start, final, tau = solution.x
    # A level that settles slower than its trace is a slow or broken detector, not a garbled
    # measurement, so its time constant is kept and the model shows the cost.
    return {"tau": float(tau), "start": float(start), "final": float(final)}


# smallest movement of a detector trace whose time constant can be read
TRACE_RESOLUTION = 1e-3


def detector(amplitudes, levels, settle=None, reset=None, sampling_tau=0.0):
    """Held level against T amplitude as vdet0 + kdet a + kdet2 a^2, and the time constants.

    settle and reset are (time, level) traces of VA after the reset is released and
    while it is held. Their time constants include the sampling switch's
    sampling_tau (ron csamp), which the model adds again, so it is taken off.
    """
    amplitudes = _real("amplitudes", amplitudes, minimum=3)
    levels = _real("levels", levels, count=amplitudes.size)
    order = np.argsort(amplitudes)
    amplitudes, levels = amplitudes[order], levels[order]
    if np.any(np.diff(amplitudes) <= 0):
        raise ValueError("an amplitude repeats")
    # A flat or falling transfer is a broken detector, not a garbled measurement.
    # It is fitted as it is, so that the calibration on the model shows its cost.
    kdet2, kdet, vdet0 = np.polyfit(amplitudes, levels, 2)
    fitted = np.polyval([kdet2, kdet, vdet0], amplitudes)
    result = {"vdet0": float(vdet0), "kdet": float(kdet), "kdet2": float(kdet2),
              "residual_v": float(np.max(np.abs(fitted - levels)))}
    sampling_tau = float(sampling_tau)
    if not (math.isfinite(sampling_tau) and sampling_tau >= 0):
        raise ValueError(f"sampling time constant must be zero or positive, got {sampling_tau!r}")
    for key, trace, name in ((settle, "taudet", "settling"), (reset, "taurst", "reset")):
        if key is None:
            continue
        found = settling(*key)
        tau = found["tau"] - sampling_tau
        if tau <= 0:
            if abs(found["final"] - found["start"]) >= TRACE_RESOLUTION or sampling_tau == 0:
                raise ValueError(f"{name} time constant {found['tau']:.3g} s is not above the "
                                 f"sampling switch's {sampling_tau:.3g} s")
            # A trace that moves by less than a millivolt (a detector that sees no tone)
            # shows no time constant of its own, so the switch's stands in for it.
            tau = sampling_tau
        result[trace] = float(tau)
        if trace == "taurst":
            result["vrst"] = found["final"]
    return result


def switch(frequency, y_off, y_on, z_node):
    """Sampling capacitor, on- and off-resistance from small-signal admittances at the held node.

    y_off and y_on are the admittances at VA with the switch open and closed,
    z_node the impedance of the detector node that the closed switch joins.
    """
    frequency = _positive("frequency", frequency)
    y_off, y_on, z_node = (complex(value) for value in (y_off, y_on, z_node))
    if not all(math.isfinite(abs(value)) for value in (y_off, y_on, z_node)):
        raise ValueError("an admittance is not finite")
    omega = 2 * math.pi * frequency
    csamp = y_off.imag / omega
    if y_off.real <= 0 or csamp <= 0:
        raise ValueError(f"the open switch's node admittance {y_off:.4g} S is not a lossy capacitor")
    through = y_on - y_off
    if through == 0:
        raise ValueError("the switch does not conduct when closed")
    ron = (1 / through - z_node).real
    if ron <= 0:
        raise ValueError(f"on-resistance {ron:.4g} ohm is not positive")
    return {"csamp": float(csamp), "ron": float(ron), "roff": float(1 / y_off.real)}


# MATCH

def s22_of(r22, q22, c22, capacitances):
    """|S22| of the model in dB."""
    x = q22 * (np.asarray(capacitances, dtype=float) / c22 - 1)
    return 20 * np.log10(np.sqrt((1 - r22) ** 2 + x ** 2 * (1 + r22) ** 2)
                         / ((1 + r22) * np.sqrt(1 + x ** 2)))


def _reflection(depth, q22, c22, capacitances):
    # S22 at the tank, depth = (1 - r) / (1 + r), before the tap's rotation
    x = q22 * (capacitances / c22 - 1)
    return (depth - 1j * x) / (1 + 1j * x)


def match(codes, s11_db, s22_db, capacitance, s22=None):
    """S11 linear in code, and r22, q22, c22 of S22 against capacitance.

    |S22| gives the same value for r and 1/r. With the complex S22 the branch
    whose circle fits after a constant rotation is taken, else r <= 1.
    """
    codes = _codes(codes)
    if codes.size < 4:
        raise ValueError(f"{codes.size} codes given, at least 4 are needed")
    s11_values = _per_code("S11", s11_db, codes)
    s22_values = _per_code("S22", s22_db, codes)
    capacitances = _per_code("capacitance", capacitance, codes)
    if np.any(s11_values >= 0) or np.any(s22_values >= 0):
        raise ValueError("a reflection in dB is not negative")
    if np.any(capacitances <= 0):
        raise ValueError("a capacitance is not positive")
    s11b, s11a = np.polyfit(codes, s11_values, 1)

    scale = float(np.mean(capacitances))
    relative = capacitances / scale
    magnitude = 10 ** (s22_values / 20)
    deepest = int(np.argmin(magnitude))

    def magnitude_residual(x):
        return np.abs(_reflection(x[0], x[1], x[2], relative)) - magnitude

    best = None
    for q22 in (1.0, 3.0, 10.0):
        solution = optimize.least_squares(magnitude_residual, [magnitude[deepest], q22, relative[deepest]],
                                          bounds=([0, 1e-3, 1e-3], [1, np.inf, np.inf]),
                                          xtol=1e-14, ftol=1e-14, gtol=1e-14)
        if best is None or solution.cost < best.cost:
            best = solution
    depth, q22, c22 = best.x

    if s22 is not None:
        if isinstance(s22, Mapping):
            s22 = [s22.get(int(code), float("nan")) for code in codes]
        measured = _complex("complex S22", s22, codes.size)

        def complex_residual(x):
            error = np.exp(1j * x[0]) * _reflection(x[1], x[2], x[3], relative) - measured
            return np.concatenate([error.real, error.imag])

        fits = []
        for sign in (1, -1):
            model = _reflection(sign * depth, q22, c22, relative)
            rotation = float(np.angle(np.sum(measured * np.conj(model))))
            fits.append(optimize.least_squares(complex_residual, [rotation, sign * depth, q22, c22],
                                               bounds=([-np.inf, -1, 1e-3, 1e-3],
                                                       [np.inf, 1, np.inf, np.inf]),
                                               xtol=1e-14, ftol=1e-14, gtol=1e-14))
        chosen = min(fits, key=lambda solution: solution.cost)
        _, depth, q22, c22 = chosen.x

    r22 = (1 - depth) / (1 + depth)
    fitted = s22_of(r22, q22, c22 * scale, capacitances)
    return {"s11a": float(s11a), "s11b": float(s11b), "r22": float(r22), "q22": float(q22),
            "c22": float(c22 * scale),
            "s11_residual_db": float(np.max(np.abs(np.polyval([s11b, s11a], codes) - s11_values))),
            "s22_residual_db": float(np.max(np.abs(fitted - s22_values)))}


# ALL PARAMETERS

def params(vdd, bank, gain, rapp, ktank, detector, sampling, comparator, match, levels,
           carrier=CARRIER):
    """Every parameter of the model, from the results of the fits above.

    comparator holds voff and vwidth, levels gl0 to gl6. The tank's envelope
    settles with 2 Q / omega at the carrier.
    """
    carrier = _positive("carrier", carrier)
    result = {"vdd": _positive("vdd", vdd),
              "ktank": _positive("ktank", ktank),
              "tauenv": _positive("tauenv", gain["q0"] / (math.pi * carrier))}
    for source in (bank, gain, rapp, detector, sampling, comparator, match, levels):
        for name in NAMES:
            if name in source and name not in result:
                result[name] = float(source[name])
    missing = [name for name in NAMES if name not in result]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    bad = [name for name in NAMES if not math.isfinite(result[name])]
    if bad:
        raise ValueError(f"not finite: {', '.join(bad)}")
    for name in ("g0", "q0", "c0", "cfix", "asat", "prapp", "taudet", "taurst", "csamp", "ron",
                 "roff", "vwidth", "r22", "q22", "c22"):
        _positive(name, result[name])
    return {name: result[name] for name in NAMES}
