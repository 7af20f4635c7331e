import math

import numpy as np
import pytest

from model import run

LSB = 0.1e-12
PARAMS = {
    "vdd": 1.2, "g0": 6.0, "q0": 3.0, "c0": 2.0e-12, "cfix": 1.2e-12,
    "cb0": LSB, "cb1": 2 * LSB, "cb2": 4 * LSB, "cb3": 8 * LSB, "gsw": 0.0,
    "asat": 0.8, "prapp": 1.0, "ktank": 1.5, "tauenv": 0.4e-9,
    "vdet0": 0.12, "kdet": 0.28, "kdet2": 0.05, "taudet": 10e-9, "vrst": 0.1, "taurst": 2e-9,
    "csamp": 1e-12, "ron": 3e3, "roff": 1e9, "voff": 0.0, "vwidth": 0.1e-3,
    "s11a": -12.0, "s11b": 0.1, "r22": 0.6, "q22": 2.5, "c22": 1.9e-12,
}


@pytest.fixture
def setting(tmp_path):
    return {"name": "tt", "vdd": 1.2, "dir": tmp_path, "header": "", "netlist": ""}


def expected(params, code):
    cap = params["cfix"] + LSB * code
    loss = 1 + params["gsw"] * code
    detune = params["q0"] * (cap / params["c0"] - 1)
    s21 = 20 * math.log10(params["g0"] / math.hypot(loss, detune))
    x = params["q22"] * (cap / params["c22"] - 1)
    r = params["r22"]
    s22 = 20 * math.log10(math.sqrt((1 - r) ** 2 + x * x * (1 + r) ** 2)
                          / ((1 + r) * math.sqrt(1 + x * x)))
    return {"s21": s21, "s11": params["s11a"] + params["s11b"] * code, "s22": s22}


def test_card_holds_every_parameter():
    line = run.card(dict(PARAMS, lsb=LSB))
    assert line.startswith(".model parlo_fit parlo_env ")
    assert "lsb" not in line
    for name in run.NAMES:
        assert f" {name}=" in line
    assert " g0=6 " in line and " cfix=1.2e-12 " in line


@pytest.mark.parametrize("change, message", [
    ({"q0": None}, "not a number"),
    ({"asat": float("nan")}, "not finite"),
    ({"c0": "2p"}, "not a number"),
])
def test_card_refuses_bad_values(change, message):
    with pytest.raises(ValueError, match=message):
        run.card(dict(PARAMS, **change))


def test_card_refuses_missing_parameter():
    params = dict(PARAMS)
    del params["kdet2"]
    with pytest.raises(ValueError, match="kdet2"):
        run.card(params)


def test_gains_follow_the_equations(setting):
    params = dict(PARAMS, gsw=0.01)
    gains = run.gains(setting, params)
    assert sorted(gains) == list(range(16))
    for code in range(16):
        for key, value in expected(params, code).items():
            assert gains[code][key] == pytest.approx(value, abs=1e-6), (code, key)


def test_gains_refuse_a_code_outside_the_bank(setting):
    with pytest.raises(ValueError, match="0 to 15"):
        run.gains(setting, PARAMS, [3, 16])


def rapp_oip3(params, code, tone_dbm):
    # the beat through the static Rapp curve, on a dense grid
    gain = 10 ** (expected(params, code)["s21"] / 20)
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (tone_dbm / 10))
    theta = np.linspace(0, 2 * np.pi, 20000, endpoint=False)
    linear = gain * 2 * amplitude * np.cos(theta)
    p = params["prapp"]
    output = linear / (1 + np.abs(linear / params["asat"]) ** (2 * p)) ** (1 / (2 * p))
    tone = abs(np.mean(output * np.cos(theta)))
    im3 = abs(np.mean(output * np.cos(3 * theta)))
    return 10 * math.log10(tone ** 2 / 0.1) + 10 * math.log10(tone / im3)


def test_oip3_small_signal_limit(setting):
    # Rapp with p = 1 tends to an OIP3 of sqrt(2) asat
    oip3 = run.oip3_dbm(setting, PARAMS, 8, tone_dbm=-40.0)
    assert oip3 == pytest.approx(rapp_oip3(PARAMS, 8, -40.0), abs=0.02)
    assert oip3 == pytest.approx(10 * math.log10(2 * PARAMS["asat"] ** 2 / 0.1), abs=0.1)


def test_oip3_at_the_level_given(setting):
    # With p = 2 the IM3 is of fifth order, so OIP3 falls 6 dB for every 6 dB of level
    # and a tone level wrong by a factor of 2 shows.
    params = dict(PARAMS, prapp=2.0)
    oip3 = run.oip3_dbm(setting, params, 5, tone_dbm=-22.0)
    assert oip3 == pytest.approx(rapp_oip3(params, 5, -22.0), abs=0.05)
    assert abs(rapp_oip3(params, 5, -22.0) - rapp_oip3(params, 5, -16.0)) > 4


def test_calibrate_finds_the_peak(setting):
    # C = c0 at code 8, no switch loss
    result = run.calibrate(setting, PARAMS)
    assert result["code"] == 8
    assert result["done_us"] == pytest.approx(1.6003, abs=0.001)


def test_calibrate_without_a_tone_still_finishes(setting):
    # no signal, so every decision rests on the offset: CMP stays low
    result = run.calibrate(setting, dict(PARAMS, voff=1e-3), tone_dbm=-200.0)
    assert result["code"] == 0
    assert result["done_us"] == pytest.approx(1.6003, abs=0.001)
