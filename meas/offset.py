import math
import re

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_RESIDUAL = re.compile(rf"^residual ({_NUMBER}) ({_NUMBER})\s*$", re.MULTILINE)
_TRIAL = re.compile(rf"^trial ({_NUMBER}) ({_NUMBER})\s*$", re.MULTILINE)
_ANY_TRIAL = re.compile(r"^trial\b.*$", re.MULTILINE)


def read_log(text, vdd):
    """Held levels after sampling and the comparator trials from an ngspice log.

    The log holds one line "residual VA VB" and one line "trial LEVEL CMP" for each
    compare, with LEVEL = VB - VA held on the sampling capacitors. Returns
    (VA, VB, [(LEVEL, CMP high), ...]) and fails on a missing, repeated, garbled or
    undecided line.
    """
    residuals = _RESIDUAL.findall(text)
    if len(residuals) != 1:
        raise ValueError(f"expected one residual line, found {len(residuals)}")
    held_a, held_b = (float(value) for value in residuals[0])

    lines = _ANY_TRIAL.findall(text)
    trials = []
    for line in lines:
        match = _TRIAL.match(line)
        if match is None:
            raise ValueError(f"garbled trial line: {line!r}")
        level, output = float(match.group(1)), float(match.group(2))
        # CMP must sit near a rail when it is read
        if abs(output - vdd / 2) < vdd / 4:
            raise ValueError(f"CMP undecided at {output:.3f} V for VB - VA = {1e3 * level:.4f} mV")
        trials.append((level, output > vdd / 2))
    if not trials:
        raise ValueError("no comparator trials in the log")
    values = [held_a, held_b] + [level for level, _ in trials]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a level in the log is not finite")
    return held_a, held_b, trials


def flip_point(trials):
    """Level of VB - VA where CMP flips, and the width of the bracket around it.

    CMP is high above the flip point. The flip point lies midway between the
    highest level that gave low and the lowest that gave high, in any order of the
    trials. Decisions that are not monotonic in the level fail.
    """
    below = [level for level, high in trials if not high]
    above = [level for level, high in trials if high]
    if not below or not above:
        raise ValueError("CMP never flipped over the trials: the flip point is outside the search")
    lower, upper = max(below), min(above)
    if lower >= upper:
        raise ValueError(f"CMP is low at {1e3 * lower:.4f} mV and high at {1e3 * upper:.4f} mV")
    return 0.5 * (lower + upper), upper - lower


def input_offset(flip, residual):
    """Input-referred offset at VB - VA: the flip point less what the sampling leaves."""
    return flip - residual
