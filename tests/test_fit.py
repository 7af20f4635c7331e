import math

import numpy as np
import pytest

from model import fit, run

# SYNTHETIC TANK AT THE SLOW CORNERS
# Lt at ss (1.85 nH with the coils' +10%), a bank of about 4.9% a code that tunes the
# carrier between codes 3 and 4, and a loaded Q, switch loss and S21 near the slow
# corners' 17 dB.
OMEGA = 2 * math.pi * fit.CARRIER
COIL = 1.85e-9 * 1.1
WEIGHTS = [112e-15, 231e-15, 469e-15, 938e-15]
TUNED = 1 / (OMEGA ** 2 * COIL)
FIXED = TUNED - 3.6 * 117e-15
LOADED_Q = 1.6
SWITCH_LOSS = 0.004
PEAK = 10 ** (17.0 / 20)
PHASE = -2.2


def capacitance_of(code):
    return FIXED + sum(weight * level for weight, level in zip(WEIGHTS, fit.bits(code)))


def resonances():
    return {code: 1 / (2 * math.pi * math.sqrt(COIL * capacitance_of(code))) for code in fit.CODES}


def linear_tank(code):
    """S21 of a tank whose admittance at the carrier is linear in C, with switch loss linear in code."""
    conductance = OMEGA * TUNED / LOADED_Q
    admittance = (conductance * (1 + SWITCH_LOSS * code)
                  + 1j * (OMEGA * capacitance_of(code) - 1 / (OMEGA * COIL)))
    return PEAK * conductance * np.exp(1j * PHASE) / admittance


CAPACITANCE = {code: capacitance_of(code) for code in fit.CODES}
FOUR = (0, 5, 10, 15)


# BANK

def test_bank_recovers_fixed_and_bit_capacitance():
    found = fit.bank(resonances(), COIL)
    assert found["cfix"] == pytest.approx(FIXED, rel=1e-9)
    for bit, weight in enumerate(WEIGHTS):
        assert found[f"cb{bit}"] == pytest.approx(weight, rel=1e-8)
    assert found["step"] == pytest.approx(sum(WEIGHTS) / 15, rel=1e-9)
    # slope of a straight line through the binary bank's 16 capacitances
    line = np.polyfit(np.arange(16), [capacitance_of(code) for code in fit.CODES], 1)[0]
    assert found["lsb"] == pytest.approx(line, rel=1e-9)
    assert found["rms"] < 1e-20


def test_bank_scales_with_the_coil():
    # the same resonances with half the coil mean twice the capacitance
    found = fit.bank(resonances(), COIL / 2)
    assert found["cfix"] == pytest.approx(2 * FIXED, rel=1e-9)
    assert found["cb3"] == pytest.approx(2 * WEIGHTS[3], rel=1e-8)


def test_model_capacitance_follows_the_bits():
    parameters = dict(cfix=1.0, cb0=0.1, cb1=0.2, cb2=0.4, cb3=0.8)
    assert fit.capacitance(parameters, 0) == pytest.approx(1.0)
    assert fit.capacitance(parameters, 5) == pytest.approx(1.5)
    assert fit.capacitance(parameters, 10) == pytest.approx(2.0)


@pytest.mark.parametrize("change", ["drop", "extra", "nan", "swap", "negative", "list"])
def test_bank_rejects_garbled_resonances(change):
    values = resonances()
    if change == "drop":
        del values[7]
    elif change == "extra":
        values[16] = 1.9e9
    elif change == "nan":
        values[4] = float("nan")
    elif change == "swap":
        values[5], values[6] = values[6], values[5]
    elif change == "negative":
        values[0] = -values[0]
    else:
        values = [values[code] for code in fit.CODES]
    with pytest.raises(ValueError):
        fit.bank(values, COIL)


@pytest.mark.parametrize("coil", [0.0, -2e-9, float("nan")])
def test_bank_rejects_a_bad_coil(coil):
    with pytest.raises(ValueError):
        fit.bank(resonances(), coil)


# GAIN

def test_gain_recovers_linear_tank_from_complex_s21():
    found = fit.gain(FOUR, [linear_tank(code) for code in FOUR], CAPACITANCE)
    assert found["g0"] == pytest.approx(PEAK, rel=1e-7)
    assert found["q0"] == pytest.approx(LOADED_Q, rel=1e-7)
    assert found["c0"] == pytest.approx(TUNED, rel=1e-8)
    assert found["gsw"] == pytest.approx(SWITCH_LOSS, abs=1e-8)
    assert found["phase"] == pytest.approx(PHASE, abs=1e-7)
    assert found["bounded"] == []


def test_gain_recovers_linear_tank_from_magnitudes():
    found = fit.gain(FOUR, [abs(linear_tank(code)) for code in FOUR],
                     [capacitance_of(code) for code in FOUR])
    assert found["q0"] == pytest.approx(LOADED_Q, rel=1e-4)
    assert found["c0"] == pytest.approx(TUNED, rel=1e-5)
    assert found["g0"] == pytest.approx(PEAK, rel=1e-4)
    assert found["gsw"] == pytest.approx(SWITCH_LOSS, abs=1e-5)


def test_fitted_gain_predicts_every_code():
    parameters = dict(fit.gain(FOUR, [linear_tank(code) for code in FOUR], CAPACITANCE),
                      **fit.bank(resonances(), COIL))
    model = fit.s21_db(parameters)
    for code in fit.CODES:
        assert model[code] == pytest.approx(20 * math.log10(abs(linear_tank(code))), abs=1e-6)


def test_constant_q_tank_is_not_the_model():
    # A tank detuned as Q (f/f0 - f0/f) differs from the linear one by sqrt(C/C0);
    # fitted on four codes, it misses the others.
    def constant_q(code):
        ratio = capacitance_of(code) / TUNED
        return PEAK / (1 + 1j * 3.0 * (ratio - 1) / math.sqrt(ratio))

    parameters = dict(fit.gain(FOUR, [constant_q(code) for code in FOUR], CAPACITANCE),
                      **fit.bank(resonances(), COIL))
    model = fit.s21_db(parameters)
    worst = max(abs(model[code] - 20 * math.log10(abs(constant_q(code)))) for code in fit.CODES)
    assert worst > 0.3


@pytest.mark.parametrize("codes, values", [
    ((0, 5, 10), [1, 2, 3]),
    ((0, 5, 10, 15, 12), [1, 2, 3, 4, 5]),
    ((0, 5, 5, 15), [1, 2, 3, 4]),
    ((0, 5, 10, 16), [1, 2, 3, 4]),
    ((0, 5, 10, 15), [1, 2, float("nan"), 4]),
    ((0, 5, 10, 15), [1, 2, 3]),
    ((0, 5, 10, 15), [1, 2, -3, 4]),
    ((0, 5.5, 10, 15), [1, 2, 3, 4]),
])
def test_gain_rejects_garbled_input(codes, values):
    with pytest.raises(ValueError):
        fit.gain(codes, values, CAPACITANCE)


def test_gain_rejects_missing_capacitance():
    partial = {code: CAPACITANCE[code] for code in (0, 5, 10)}
    with pytest.raises(ValueError, match="no value at codes"):
        fit.gain(FOUR, [linear_tank(code) for code in FOUR], partial)


# AGREEMENT

def test_disagreement_picks_the_largest_either_way():
    transistor = {0: 14.0, 1: 15.0, 2: 16.0}
    above = {0: 14.3, 1: 15.0, 2: 15.5}
    assert fit.disagreement(above, transistor) == (2, pytest.approx(-0.5))
    below = {0: 13.5, 1: 15.0, 2: 16.3}
    assert fit.disagreement(below, transistor) == (0, pytest.approx(-0.5))
    assert fit.disagreement(transistor, below) == (0, pytest.approx(0.5))
    assert fit.disagreement(transistor, above) == (2, pytest.approx(0.5))


@pytest.mark.parametrize("model", [{0: 1.0, 1: 2.0}, {0: 1.0, 1: 2.0, 2: float("nan")},
                                   {0: 1.0, 1: 2.0, 3: 3.0}, [1.0, 2.0, 3.0]])
def test_disagreement_rejects_mismatched_codes(model):
    with pytest.raises(ValueError):
        fit.disagreement(model, {0: 1.0, 1: 2.0, 2: 3.0})


# COMPRESSION

def rapp_curve(amplitude, gain=6.35, asat=0.78, smoothness=1.7):
    linear = gain * np.asarray(amplitude)
    return linear / (1 + (linear / asat) ** (2 * smoothness)) ** (1 / (2 * smoothness))


INPUTS = [0.02, 0.05, 0.08, 0.126, 0.2]


def test_rapp_recovers_its_curve():
    found = fit.rapp(INPUTS, rapp_curve(INPUTS))
    assert found["gain"] == pytest.approx(6.35, rel=1e-6)
    assert found["asat"] == pytest.approx(0.78, rel=1e-6)
    assert found["prapp"] == pytest.approx(1.7, rel=1e-6)


def test_rapp_takes_points_in_any_order():
    order = [3, 0, 4, 2, 1]
    found = fit.rapp([INPUTS[index] for index in order], rapp_curve(INPUTS)[order])
    assert found["asat"] == pytest.approx(0.78, rel=1e-6)
    assert found["prapp"] == pytest.approx(1.7, rel=1e-6)


@pytest.mark.parametrize("inputs, outputs", [
    (INPUTS[:3], rapp_curve(INPUTS[:3])),
    (INPUTS, rapp_curve(INPUTS)[::-1]),
    (INPUTS, list(rapp_curve(INPUTS)[:4]) + [float("nan")]),
    (INPUTS, rapp_curve(INPUTS)[:4]),
    ([0.02, 0.05, 0.05, 0.126, 0.2], rapp_curve(INPUTS)),
    (INPUTS, 6.35 * np.array(INPUTS)),
    ([0.0] + INPUTS[1:], rapp_curve(INPUTS)),
])
def test_rapp_rejects_garbled_sweep(inputs, outputs):
    with pytest.raises(ValueError):
        fit.rapp(inputs, outputs)


# DETECTOR

AMPLITUDES = [0.5, 0.65, 0.8, 0.95]


def detector_levels(amplitudes):
    return [0.02 + 0.58 * a - 0.02 * a * a for a in amplitudes]


def approach(start, final, tau, span=60e-9, points=400):
    time = np.linspace(10e-9, 10e-9 + span, points)
    return time, final + (start - final) * np.exp(-(time - time[0]) / tau)


def test_detector_recovers_quadratic_and_time_constants():
    found = fit.detector(AMPLITUDES, detector_levels(AMPLITUDES),
                         settle=approach(0.22, 0.45, 6e-9), reset=approach(0.45, 0.22, 3e-9, 30e-9))
    assert found["vdet0"] == pytest.approx(0.02, abs=1e-9)
    assert found["kdet"] == pytest.approx(0.58, rel=1e-8)
    assert found["kdet2"] == pytest.approx(-0.02, rel=1e-6)
    assert found["taudet"] == pytest.approx(6e-9, rel=1e-6)
    assert found["taurst"] == pytest.approx(3e-9, rel=1e-6)
    assert found["vrst"] == pytest.approx(0.22, abs=1e-9)


def test_detector_takes_off_the_sampling_time_constant():
    found = fit.detector(AMPLITUDES, detector_levels(AMPLITUDES), settle=approach(0.22, 0.45, 6e-9),
                         reset=approach(0.45, 0.22, 3e-9, 30e-9), sampling_tau=2e-9)
    assert found["taudet"] == pytest.approx(4e-9, rel=1e-6)
    assert found["taurst"] == pytest.approx(1e-9, rel=1e-5)


def test_detector_takes_amplitudes_in_any_order():
    found = fit.detector(AMPLITUDES[::-1], detector_levels(AMPLITUDES)[::-1])
    assert found["kdet"] == pytest.approx(0.58, rel=1e-8)


def test_detector_fits_a_flat_or_falling_transfer():
    flat = fit.detector(AMPLITUDES, [0.3] * len(AMPLITUDES))
    assert flat["kdet"] == pytest.approx(0, abs=1e-9)
    assert flat["kdet2"] == pytest.approx(0, abs=1e-9)
    falling = fit.detector(AMPLITUDES, [0.6 - 0.2 * amplitude for amplitude in AMPLITUDES])
    assert falling["kdet"] == pytest.approx(-0.2, rel=1e-6)


@pytest.mark.parametrize("amplitudes, levels", [
    (AMPLITUDES[:2], detector_levels(AMPLITUDES[:2])),
    (AMPLITUDES, detector_levels(AMPLITUDES)[:3]),
    (AMPLITUDES, detector_levels(AMPLITUDES)[:3] + [float("nan")]),
    ([0.5, 0.65, 0.65, 0.95], detector_levels(AMPLITUDES)),
])
def test_detector_rejects_garbled_transfer(amplitudes, levels):
    with pytest.raises(ValueError):
        fit.detector(amplitudes, levels)


def test_detector_rejects_a_time_constant_below_the_switch():
    with pytest.raises(ValueError, match="not above"):
        fit.detector(AMPLITUDES, detector_levels(AMPLITUDES), settle=approach(0.22, 0.45, 2e-9),
                     sampling_tau=3e-9)


def test_detector_that_barely_moves_takes_the_switch_time_constant():
    found = fit.detector(AMPLITUDES, np.full(len(AMPLITUDES), 0.3e-3), settle=approach(0.22, 0.45, 6e-9),
                         reset=approach(0.4e-3, 0.3e-3, 3e-12, 30e-9), sampling_tau=2.5e-9)
    assert found["taurst"] == pytest.approx(2.5e-9)
    assert found["vrst"] == pytest.approx(0.3e-3, abs=1e-6)


def test_settling_reads_a_falling_trace():
    found = fit.settling(*approach(0.45, 0.22, 3e-9, 30e-9))
    assert found["tau"] == pytest.approx(3e-9, rel=1e-6)
    assert found["start"] == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("time, levels", [
    (np.linspace(0, 1e-8, 4), np.linspace(0, 1, 4)),
    (np.linspace(0, 1e-8, 50), np.full(50, 0.3)),
    (np.linspace(1e-8, 0, 50), approach(0.2, 0.4, 3e-9, 10e-9, 50)[1]),
    (np.linspace(0, 1e-8, 50), np.append(approach(0.2, 0.4, 3e-9, 10e-9, 49)[1], np.nan)),
])
def test_settling_rejects_a_garbled_trace(time, levels):
    with pytest.raises(ValueError):
        fit.settling(time, levels)


def test_settling_slower_than_the_trace_keeps_its_time_constant():
    found = fit.settling(*approach(0.2, 0.4, 30e-9, 30e-9))
    assert found["tau"] == pytest.approx(30e-9, rel=1e-3)
    assert found["final"] == pytest.approx(0.4, abs=1e-4)


# SAMPLING SWITCH

def test_switch_recovers_capacitor_and_resistances():
    frequency = 1e6
    omega = 2 * math.pi * frequency
    node = 3000 - 500j
    open_admittance = 1 / 5e9 + 1j * omega * 1.17e-12
    closed_admittance = open_admittance + 1 / (1750 + node)
    found = fit.switch(frequency, open_admittance, closed_admittance, node)
    assert found["csamp"] == pytest.approx(1.17e-12, rel=1e-9)
    assert found["ron"] == pytest.approx(1750, rel=1e-9)
    assert found["roff"] == pytest.approx(5e9, rel=1e-9)


@pytest.mark.parametrize("open_admittance, closed_admittance, node", [
    (-1e-10 + 1e-5j, 1e-4, 3000),
    (1e-10 - 1e-5j, 1e-4, 3000),
    (1e-10 + 1e-5j, 1e-10 + 1e-5j, 3000),
    (1e-10 + 1e-5j, 1e-10 + 1e-5j + 1 / 3500, 4000),
    (complex("nan"), 1e-4, 3000),
])
def test_switch_rejects_an_impossible_node(open_admittance, closed_admittance, node):
    with pytest.raises(ValueError):
        fit.switch(1e6, open_admittance, closed_admittance, node)


# MATCH

def reflection(r22, q22, c22, rotation):
    depth = (1 - r22) / (1 + r22)
    result = {}
    for code in fit.CODES:
        x = q22 * (capacitance_of(code) / c22 - 1)
        result[code] = np.exp(1j * rotation) * (depth - 1j * x) / (1 + 1j * x)
    return result


def s11_line(code):
    return -13.76 + 0.002 * code


@pytest.mark.parametrize("r22", [0.79, 1 / 0.79])
def test_match_recovers_reflections(r22):
    complex_s22 = reflection(r22, 1.9, 2.2e-12, 0.7)
    s22 = {code: 20 * math.log10(abs(value)) for code, value in complex_s22.items()}
    s11 = {code: s11_line(code) for code in fit.CODES}
    found = fit.match(fit.CODES, s11, s22, CAPACITANCE, s22=complex_s22)
    assert found["s11a"] == pytest.approx(-13.76, abs=1e-9)
    assert found["s11b"] == pytest.approx(0.002, rel=1e-6)
    assert found["r22"] == pytest.approx(r22, rel=1e-6)
    assert found["q22"] == pytest.approx(1.9, rel=1e-6)
    assert found["c22"] == pytest.approx(2.2e-12, rel=1e-7)
    model = fit.s22_of(found["r22"], found["q22"], found["c22"],
                       [capacitance_of(code) for code in fit.CODES])
    assert np.allclose(model, [s22[code] for code in fit.CODES], atol=1e-6)


def test_match_from_magnitudes_takes_the_lower_ratio():
    s22 = {code: 20 * math.log10(abs(value))
           for code, value in reflection(1 / 0.79, 1.9, 2.2e-12, 0.0).items()}
    found = fit.match(fit.CODES, {code: s11_line(code) for code in fit.CODES}, s22, CAPACITANCE)
    assert found["r22"] == pytest.approx(0.79, rel=1e-6)


@pytest.mark.parametrize("change", ["nan", "positive", "short", "missing"])
def test_match_rejects_garbled_input(change):
    s11 = {code: s11_line(code) for code in fit.CODES}
    s22 = {code: 20 * math.log10(abs(value)) for code, value in reflection(0.79, 1.9, 2.2e-12, 0).items()}
    codes = fit.CODES
    if change == "nan":
        s22[3] = float("nan")
    elif change == "positive":
        s11[3] = 0.5
    elif change == "short":
        codes = (0, 5, 10)
    else:
        del s22[9]
    with pytest.raises(ValueError):
        fit.match(codes, s11, s22, CAPACITANCE)


# OUTPUT LEVELS
# about 2 dB a level under level 7's 17 dB, unevenly
LEVEL_S21 = {0: 3.3, 1: 5.1, 2: 7.2, 3: 9.0, 4: 11.1, 5: 13.0, 6: 15.1, 7: 17.0}


def test_levels_are_relative_to_level_7():
    found = fit.levels(LEVEL_S21)
    assert list(found) == [f"gl{level}" for level in range(7)]
    for level in range(7):
        assert found[f"gl{level}"] == pytest.approx(LEVEL_S21[level] - 17.0, abs=1e-12)


@pytest.mark.parametrize("change", [
    {8: 1.0},
    {3: float("nan")},
    {5: "13 dB"},
])
def test_levels_reject_garbled_sweep(change):
    with pytest.raises(ValueError):
        fit.levels({**LEVEL_S21, **change})


def test_levels_need_every_level():
    sweep = dict(LEVEL_S21)
    del sweep[0]
    with pytest.raises(ValueError, match="all 8"):
        fit.levels(sweep)
    with pytest.raises(ValueError):
        fit.levels([LEVEL_S21[level] for level in range(8)])


def test_model_s21_moves_by_the_level_gain():
    parameters = fit.params(*parts())
    full = fit.s21_db(parameters)
    for level in range(8):
        shifted = fit.s21_db(parameters, level=level)
        for code in fit.CODES:
            assert shifted[code] - full[code] == pytest.approx(LEVEL_S21[level] - 17.0, abs=1e-9)
    with pytest.raises(ValueError, match="output level"):
        fit.s21_db(parameters, level=8)


# ALL PARAMETERS

def parts():
    bank = fit.bank(resonances(), COIL)
    gain = fit.gain(FOUR, [linear_tank(code) for code in FOUR], CAPACITANCE)
    compression = fit.rapp(INPUTS, rapp_curve(INPUTS))
    detector = fit.detector(AMPLITUDES, detector_levels(AMPLITUDES), settle=approach(0.22, 0.45, 6e-9),
                            reset=approach(0.45, 0.22, 3e-9, 30e-9))
    sampling = {"csamp": 1.17e-12, "ron": 1750.0, "roff": 5e9}
    comparator = {"voff": -0.6e-3, "vwidth": 0.08e-3}
    s22 = {code: 20 * math.log10(abs(value)) for code, value in reflection(0.79, 1.9, 2.2e-12, 0).items()}
    matching = fit.match(fit.CODES, {code: s11_line(code) for code in fit.CODES}, s22, CAPACITANCE)
    levels = fit.levels(LEVEL_S21)
    return [1.08, bank, gain, compression, 1.48, detector, sampling, comparator, matching, levels]


def test_params_holds_every_parameter():
    found = fit.params(*parts())
    assert list(found) == list(fit.NAMES)
    assert found["vdd"] == 1.08
    assert found["voff"] == -0.6e-3
    assert found["tauenv"] == pytest.approx(LOADED_Q / (math.pi * fit.CARRIER), rel=1e-7)
    assert found["q0"] == pytest.approx(LOADED_Q, rel=1e-7)
    assert found["cb2"] == pytest.approx(WEIGHTS[2], rel=1e-8)
    assert found["gl3"] == pytest.approx(-8.0, abs=1e-12)


def test_params_make_a_card_of_the_model():
    assert list(fit.NAMES) == list(run.NAMES)
    card = run.card(fit.params(*parts()))
    assert card.startswith(".model parlo_fit parlo_env ")
    assert "voff=-0.0006 " in card


@pytest.mark.parametrize("index, key, value", [
    (7, "voff", None),
    (6, "ron", float("nan")),
    (6, "csamp", -1e-12),
    (3, "asat", 0.0),
    (9, "gl0", None),
    (9, "gl6", float("inf")),
])
def test_params_rejects_missing_or_bad_values(index, key, value):
    arguments = parts()
    arguments[index] = dict(arguments[index])
    if value is None:
        del arguments[index][key]
    else:
        arguments[index][key] = value
    with pytest.raises(ValueError):
        fit.params(*arguments)
