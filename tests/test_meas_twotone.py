import numpy as np
import pytest

from meas import twotone

SPACING = 10e6
PERIOD = 2 / SPACING


def uneven_time(periods, points_per_period, seed=11):
    # Random steps between 0.2 and 1.8 times the mean, as a variable-step simulator gives.
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, periods * points_per_period) * PERIOD / points_per_period
    return np.concatenate(([0.0], np.cumsum(steps)))


def envelope(t, amplitude, phase=0.3):
    # two tones of peak amplitude `amplitude` each
    return 2 * amplitude * np.cos(np.pi * SPACING * t + phase)


def test_cubic_by_hand():
    # y = a1 e + c3 e^3 on e = 2 A cos(theta):
    # tones a1 A + 3 c3 A^3, IM3 |c3| A^3, OIP3 amplitude a1 sqrt(a1 / |c3|)
    a1, c3, level = 5.0, -2.0, 0.02
    t = uneven_time(4, 400)
    e = envelope(t, level)
    tone_v, im3_v = twotone.beat(t, a1 * e + c3 * e ** 3, SPACING, 1.3 * PERIOD, 3.3 * PERIOD)
    assert tone_v == pytest.approx(0.1 - 4.8e-5, rel=1e-4)
    assert im3_v == pytest.approx(1.6e-5, rel=1e-3)

    result = twotone.oip3(t, a1 * e + c3 * e ** 3, SPACING, PERIOD, 3 * PERIOD)
    assert result["tone_dbm"] == pytest.approx(-10.004, abs=0.01)
    assert result["im3_dbm"] == pytest.approx(-85.918, abs=0.01)
    # 7.906 V peak into 50 ohm
    assert result["oip3_dbm"] == pytest.approx(27.96, abs=0.02)


def test_expanding_cubic_same_intercept():
    t = uneven_time(4, 300)
    e = envelope(t, 0.01)
    squeezed = twotone.oip3(t, 2 * e - 0.5 * e ** 3, SPACING, 0, 3 * PERIOD)
    expanded = twotone.oip3(t, 2 * e + 0.5 * e ** 3, SPACING, 0, 3 * PERIOD)
    # 2 sqrt(2 / 0.5) = 4 V peak, 22.04 dBm
    assert squeezed["oip3_dbm"] == pytest.approx(22.04, abs=0.02)
    assert expanded["oip3_dbm"] == pytest.approx(22.04, abs=0.02)


def test_rapp_small_signal_limit():
    # Rapp with p = 1 is a1 e (1 - (a1 e / asat)^2 / 2) for small e, so OIP3 is sqrt(2) asat.
    asat = 0.8
    t = uneven_time(3, 500)
    linear = 4.0 * envelope(t, 0.002)
    output = linear / np.sqrt(1 + (linear / asat) ** 2)
    result = twotone.oip3(t, output, SPACING, 0.5 * PERIOD, 2.5 * PERIOD)
    assert result["oip3_dbm"] == pytest.approx(10 * np.log10((np.sqrt(2) * asat) ** 2 / 0.1),
                                               abs=0.02)


def test_intercept_from_levels():
    assert twotone.intercept_dbm(0.0, -40.0) == pytest.approx(20.0)
    assert twotone.intercept_dbm(-10.0, -30.0) == pytest.approx(0.0)


# BAD INPUT

def test_magnitude_envelope_is_refused():
    t = uneven_time(3, 300)
    e = np.abs(envelope(t, 0.1))
    with pytest.raises(ValueError, match="not a signed beat"):
        twotone.beat(t, e, SPACING, 0, 2 * PERIOD)


def test_linear_envelope_is_refused():
    t = uneven_time(3, 300)
    with pytest.raises(ValueError, match="too small to measure"):
        twotone.beat(t, 3 * envelope(t, 0.1), SPACING, 0, 2 * PERIOD)


def test_third_harmonic_over_tone_is_refused():
    t = uneven_time(3, 300)
    e = 0.01 * np.cos(np.pi * SPACING * t) + 0.05 * np.cos(3 * np.pi * SPACING * t)
    with pytest.raises(ValueError, match="not below the tone"):
        twotone.beat(t, e, SPACING, 0, 2 * PERIOD)


def test_bad_samples_and_settings():
    t = uneven_time(3, 300)
    e = envelope(t, 0.1) - 0.5 * envelope(t, 0.1) ** 3
    with pytest.raises(ValueError, match="differ in shape"):
        twotone.beat(t, e[:-1], SPACING, 0, 2 * PERIOD)
    with pytest.raises(ValueError, match="not all finite"):
        twotone.beat(t, np.where(t > PERIOD, np.nan, e), SPACING, 0, 2 * PERIOD)
    with pytest.raises(ValueError, match="outside the data"):
        twotone.beat(t, e, SPACING, 0, 4 * PERIOD)
    with pytest.raises(ValueError, match="shorter than one period"):
        twotone.beat(t, e, SPACING, 0, 0.5 * PERIOD)
    with pytest.raises(ValueError, match="spacing must be positive"):
        twotone.beat(t, e, 0.0, 0, 2 * PERIOD)
    with pytest.raises(ValueError, match="too coarse"):
        twotone.beat(t[::60], e[::60], SPACING, 0, 2 * PERIOD)
    with pytest.raises(ValueError, match="not finite"):
        twotone.intercept_dbm(np.nan, -30.0)
    with pytest.raises(ValueError, match="not below the tone"):
        twotone.intercept_dbm(-30.0, -10.0)
