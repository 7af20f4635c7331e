import numpy as np

from meas import tone

# even content of a signed beat, against its fundamental
EVEN_LIMIT = 0.1
# IM3 under this share of the tone is numerical noise
IM3_FLOOR = 1e-7


def beat(t, envelope, spacing_hz, t_start, t_stop):
    """Output tone and IM3 peak amplitudes from a signed two-tone beat envelope.

    Two equal tones at f0 -/+ spacing/2 make the envelope 2 A cos(pi spacing t).
    Its cos(pi spacing t) part, b1, carries both tones at b1/2 each, and its
    cos(3 pi spacing t) part, b3, the IM3 products at f0 -/+ 3 spacing/2 at b3/2
    each. The window must hold whole periods of 2/spacing.
    """
    if not spacing_hz > 0:
        raise ValueError(f"tone spacing must be positive, got {spacing_hz}")
    fundamental = spacing_hz / 2
    first = tone.harmonic(t, envelope, fundamental, 1, t_start, t_stop)
    second = tone.harmonic(t, envelope, fundamental, 2, t_start, t_stop)
    third = tone.harmonic(t, envelope, fundamental, 3, t_start, t_stop)

    # A magnitude envelope |2 A cos| has no fundamental and a strong second.
    if not first > 0 or second > EVEN_LIMIT * first:
        raise ValueError(f"not a signed beat: second harmonic {second:.4g} V against "
                         f"fundamental {first:.4g} V")
    if third >= first:
        raise ValueError(f"IM3 {third / 2:.4g} V is not below the tone {first / 2:.4g} V")
    if third < IM3_FLOOR * first:
        raise ValueError(f"IM3 {third / 2:.4g} V is too small to measure against the tone "
                         f"{first / 2:.4g} V")
    return first / 2, third / 2


def intercept_dbm(tone_dbm, im3_dbm):
    """Third-order intercept from one tone and its IM3 product, both in dBm."""
    if not (np.isfinite(tone_dbm) and np.isfinite(im3_dbm)):
        raise ValueError(f"tone {tone_dbm} dBm or IM3 {im3_dbm} dBm is not finite")
    if im3_dbm >= tone_dbm:
        raise ValueError(f"IM3 {im3_dbm:.4g} dBm is not below the tone {tone_dbm:.4g} dBm")
    return float(tone_dbm + (tone_dbm - im3_dbm) / 2)


def oip3(t, envelope, spacing_hz, t_start, t_stop, r_ohm=50.0):
    """Tone, IM3 and OIP3 in dBm from an output beat envelope in peak volts across r_ohm."""
    tone_v, im3_v = beat(t, envelope, spacing_hz, t_start, t_stop)
    tone_dbm = tone.dbm(tone_v, r_ohm)
    im3_dbm = tone.dbm(im3_v, r_ohm)
    return {"tone_dbm": tone_dbm, "im3_dbm": im3_dbm,
            "oip3_dbm": intercept_dbm(tone_dbm, im3_dbm)}
