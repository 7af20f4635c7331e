import math

import numpy as np
import pytest

from model import run

LSB = 0.1e-12
PARAMS = {
    "vdd": 1.2, "g0": 6.0, "q0": 3.0, "c0": 2.0e-12, "cfix": 1.2e-12,
    "cb0": LSB, "cb1": 2 * LSB, "cb2": 4 * LSB, "cb3": 8 * LSB, "gsw": 0.0,
    "asat": 0.8, "prapp": 1.0, "ktank": 1.5, "tauenv": 0.4e-9,
    "gl0": -13.6, "gl1": -11.9, "gl2": -9.8, "gl3": -8.1, "gl4": -6.0, "gl5": -3.9, "gl6": -2.1,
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


@pytest.mark.parametrize("level", range(8))
def test_gains_scale_with_the_level(setting, level):
    gains = run.gains(setting, PARAMS, [2, 8], level=level)
    relative = 0.0 if level == 7 else PARAMS[f"gl{level}"]
    for code in (2, 8):
        want = expected(PARAMS, code)
        assert gains[code]["s21"] == pytest.approx(want["s21"] + relative, abs=1e-6)
        assert gains[code]["s11"] == pytest.approx(want["s11"], abs=1e-6)
        assert gains[code]["s22"] == pytest.approx(want["s22"], abs=1e-6)


@pytest.mark.parametrize("level", [-1, 8, 2.5])
def test_gains_refuse_a_level_outside_the_eight(setting, level):
    with pytest.raises(ValueError, match="output level"):
        run.gains(setting, PARAMS, [8], level=level)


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


def test_clock_edge_follows_enable():
    # EN at 100 ns puts the first rising edge at 43.75 ns, mid-level 50 ps later
    first = 43.8e-9
    assert run.clock_edge(100e-9, 0.0) == pytest.approx(first)
    assert run.clock_edge(100e-9, first) == pytest.approx(first)
    assert run.clock_edge(100e-9, first + 1e-12) == pytest.approx(first + 62.5e-9)
    assert run.clock_edge(100e-9, 1e-6) == pytest.approx(first + 16 * 62.5e-9)


def test_changes_keep_the_start_and_each_move():
    time = np.arange(6.0)
    assert run.changes(time, [7, 7, 3, 3, 3, 6]) == [(0.0, 7), (2.0, 3), (5.0, 6)]
    assert run.changes(time, [1] * 6) == [(0.0, 1)]


@pytest.mark.parametrize("change, message", [
    ({"pwr": [(1e-9, 3)]}, "from time 0"),
    ({"pwr": 8}, "from 0 to 7"),
    ({"pwr": [(0, 3), (2e-6, 5), (1e-6, 4)]}, "must rise"),
    ({"code_in": 16}, "from 0 to 15"),
    ({"load": 2}, "from 0 to 1"),
    ({"skew": {3: 1e-9}}, "PWR bits"),
    ({"pause": (50e-9, 200e-9)}, "within the run"),
])
def test_calibrate_refuses_bad_host_inputs(setting, change, message):
    with pytest.raises(ValueError, match=message):
        run.calibrate(setting, PARAMS, **change)


def test_calibrate_applies_the_level_after_done(setting):
    # PWR 3 from time 0 and 6 from a point half a cycle before a rising edge
    edge = run.clock_edge(100e-9, 2.0e-6)
    result = run.calibrate(setting, PARAMS, pwr=[(0, 3), (edge - 31.25e-9, 6)], hold=2.5e-6, trace=True)
    assert result["code"] == 8
    trace = result["trace"]
    done = 100e-9 + 1e-6 * result["done_us"]
    shown = run.changes(trace["time"], trace["level"])
    # the logic acts from its first falling edge, 75 ns
    assert [level for time, level in shown if time > 76e-9] == [3, 6]
    assert shown[1][1] == 7 and shown[1][0] < 76e-9
    assert done < shown[2][0] < done + 1.5 * 62.5e-9
    assert shown[3][0] - (edge - 31.25e-9) == pytest.approx(3 * 62.5e-9, abs=0.5e-9)

    def amplitude(time):
        return float(np.interp(time, trace["time"], trace["aout"]))

    full = amplitude(done + 30e-9)
    assert 20 * math.log10(amplitude(shown[3][0] - 1e-9) / full) == pytest.approx(PARAMS["gl3"], abs=1e-3)
    assert 20 * math.log10(amplitude(2.55e-6) / full) == pytest.approx(PARAMS["gl6"], abs=1e-3)


def test_calibrate_straddled_write_shows_no_other_level(setting):
    # 3 to 4 moves every bit: bit 0 before the edge, bit 1 on it, bit 2 after it
    edge = run.clock_edge(100e-9, 2.0e-6)
    result = run.calibrate(setting, PARAMS, pwr=[(0, 3), (edge, 4)], skew={0: -2e-9, 2: 2e-9},
                           hold=2.5e-6, trace=True)
    trace = result["trace"]
    deck = (setting["dir"] / "model_calibrate.sp").read_text()
    assert f"{edge - 2e-9:.6e}" in deck and f"{edge + 2e-9:.6e}" in deck
    shown = run.changes(trace["time"], trace["level"])
    assert [level for time, level in shown if time > 76e-9] == [3, 4]


def test_calibrate_reloads_without_a_search(setting):
    result = run.calibrate(setting, PARAMS, load=1, code_in=5, hold=0.5e-6, trace=True)
    assert result["code"] == 5
    # DONE 5.5 cycles after the first rising edge, 6.25 ns after EN
    assert result["done_us"] == pytest.approx((6.25e-9 + 5.5 * 62.5e-9) * 1e6, abs=0.001)
    assert not result["trace"]["pulse"].any()


def test_calibrate_pause_idles_then_searches_again(setting):
    # EN falls mid-search and rises again half a cycle before a rising edge
    rise = run.clock_edge(100e-9, 1.3e-6) - 31.25e-9
    result = run.calibrate(setting, PARAMS, pause=(0.9e-6, rise), hold=3e-6, trace=True)
    trace = result["trace"]
    idle = (trace["time"] > 0.9e-6 + 3 * 62.5e-9) & (trace["time"] < rise)
    assert (trace["code"][idle] == 8).all() and not trace["done"][idle].any()
    assert (trace["level"][idle] == 7).all() and not trace["pulse"][idle].any()
    assert result["code"] == 8
    assert result["done_us"] == pytest.approx(26.0 * 62.5e-3, abs=0.001)


def test_calibrate_takes_load_and_code_in_as_they_stood_at_en(setting):
    # moved between the second and third rising edges after EN
    moved = 100e-9 + 1.5 * 62.5e-9
    result = run.calibrate(setting, PARAMS, load=[(0, 1), (moved, 0)], code_in=[(0, 5), (moved, 10)],
                           hold=0.5e-6, trace=True)
    deck = (setting["dir"] / "model_calibrate.sp").read_text()
    assert "Vload load 0 pwl(" in deck and "Vcode_in0 code_in0 0 pwl(" in deck
    assert "Vpwr0 pwr0 0 1.2\n" in deck
    assert result["code"] == 5
    assert not result["trace"]["pulse"].any()
