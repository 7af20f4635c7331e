import math
import re

import numpy as np

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_RESIDUAL = re.compile(rf"^residual ({_NUMBER}) ({_NUMBER})\s*$", re.MULTILINE)
_TRIAL = re.compile(rf"^trial ([01]) ({_NUMBER}) ({_NUMBER}) ({_NUMBER})\s*$", re.MULTILINE)
_ANY_TRIAL = re.compile(r"^trial\b.*$", re.MULTILINE)
STATES = (0, 1)


def _level(output, vdd, what):
    # CMP must sit near a rail when it is read
    if abs(output - vdd / 2) < vdd / 4:
        raise ValueError(f"CMP undecided at {output:.3f} V {what}")
    return output > vdd / 2


def read_log(text, vdd):
    """Held levels after sampling and the comparator trials from an ngspice log.

    The log holds one line "residual VA VB" and one line "trial STATE LEVEL START CMP"
    for each compare, with LEVEL = VB - VA held on the sampling capacitors, STATE the
    state (0 low, 1 high) that CMP was preset to, START the level of CMP just before
    CCLK rises and CMP the level it was read at. Returns (VA, VB, [(LEVEL, CMP high,
    STATE), ...]) and fails on a missing, repeated, garbled or undecided line, and on a
    trial whose latch did not start in its stated state.
    """
    residuals = _RESIDUAL.findall(text)
    if len(residuals) != 1:
        raise ValueError(f"expected one residual line, found {len(residuals)}")
    held_a, held_b = (float(value) for value in residuals[0])

    trials = []
    for line in _ANY_TRIAL.findall(text):
        match = _TRIAL.match(line)
        if match is None:
            raise ValueError(f"garbled trial line: {line!r}")
        state = int(match.group(1))
        level, start, output = (float(match.group(index)) for index in (2, 3, 4))
        if not all(math.isfinite(value) for value in (level, start, output)):
            raise ValueError(f"a level in the trial line is not finite: {line!r}")
        at = f"for VB - VA = {1e3 * level:.4f} mV"
        if _level(start, vdd, f"before CCLK {at}") != bool(state):
            raise ValueError(f"CMP did not start in state {state} {at}")
        trials.append((level, _level(output, vdd, at), state))
    if not trials:
        raise ValueError("no comparator trials in the log")
    if not all(math.isfinite(value) for value in (held_a, held_b)):
        raise ValueError("a held level in the log is not finite")
    return held_a, held_b, trials


def flip_point(trials):
    """Level of VB - VA where CMP flips, and the width of the bracket around it.

    trials are (LEVEL, CMP high, STATE). CMP is high above the flip point. The bracket
    is formed by the closest levels on either side that were run from every starting
    state of the latch, and the flip point lies midway between them, in any order of
    the trials. A level whose decision depends on the starting state fails, and so do
    decisions that are not monotonic in the level.
    """
    decided = {}
    for level, high, state in trials:
        decided.setdefault(level, {}).setdefault(state, set()).add(high)
    for level, states in decided.items():
        outcomes = set().union(*states.values())
        if len(outcomes) > 1:
            found = ", ".join(f"state {state}: {sorted(values)}" for state, values in sorted(states.items()))
            raise ValueError(f"CMP at {1e3 * level:.4f} mV depends on the latch's starting state ({found})")
    high_at = {level: True in set().union(*states.values()) for level, states in decided.items()}

    below = [level for level, high in high_at.items() if not high]
    above = [level for level, high in high_at.items() if high]
    if not below or not above:
        raise ValueError("CMP never flipped over the trials: the flip point is outside the search")
    if max(below) >= min(above):
        raise ValueError(f"CMP is low at {1e3 * max(below):.4f} mV and high at {1e3 * min(above):.4f} mV")

    both = [level for level, states in decided.items() if all(state in states for state in STATES)]
    lower = max((level for level in both if not high_at[level]), default=None)
    upper = min((level for level in both if high_at[level]), default=None)
    if lower is None or upper is None:
        side = "below" if lower is None else "above"
        raise ValueError(f"no level {side} the flip point was run from every latch state")
    return 0.5 * (lower + upper), upper - lower


def input_offset(flip, residual):
    """Input-referred offset at VB - VA: the flip point less what the sampling leaves."""
    return flip - residual


def settling_time(time, output, vdd, start):
    """Time after start at which CMP last left the band of a tenth of VDD around its final rail.

    Zero where CMP never left it. Fails where CMP does not end at a rail.
    """
    time, output = np.asarray(time, float), np.asarray(output, float)
    if time.size < 2 or time.shape != output.shape or not np.all(np.isfinite(output)):
        raise ValueError("CMP trace is empty, unequal or not finite")
    final = output[-1]
    rail = vdd if final > vdd / 2 else 0.0
    if abs(final - rail) > vdd / 10:
        raise ValueError(f"CMP ends at {final:.3f} V, not at a rail")
    after = time >= start
    away = np.flatnonzero(after & (np.abs(output - rail) > vdd / 10))
    if away.size == 0:
        return 0.0
    last = away[-1]
    if last + 1 >= time.size:
        raise ValueError("CMP is away from its rail at the end of the trace")
    # linear crossing of the band edge after the last sample outside it
    edge = rail - vdd / 10 if rail > 0 else vdd / 10
    t0, t1 = time[last], time[last + 1]
    v0, v1 = output[last], output[last + 1]
    crossing = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
    return crossing - start


def kickback(time, held_a, held_b, before, start, stop):
    """Largest change of VB - VA between start and stop against its value at before."""
    time = np.asarray(time, float)
    difference = np.asarray(held_b, float) - np.asarray(held_a, float)
    if time.size < 2 or time.shape != difference.shape or not np.all(np.isfinite(difference)):
        raise ValueError("held-level traces are empty, unequal or not finite")
    if not time[0] <= before < start < stop <= time[-1]:
        raise ValueError("the kickback window is outside the trace")
    reference = np.interp(before, time, difference)
    window = (time >= start) & (time <= stop)
    return float(np.max(np.abs(difference[window] - reference)))


def held_shift(time, held_a, held_b, before, after):
    """Change of VB - VA from before to after."""
    time = np.asarray(time, float)
    difference = np.asarray(held_b, float) - np.asarray(held_a, float)
    if time.size < 2 or time.shape != difference.shape or not np.all(np.isfinite(difference)):
        raise ValueError("held-level traces are empty, unequal or not finite")
    if not time[0] <= before < after <= time[-1]:
        raise ValueError("the times are outside the trace")
    return float(np.interp(after, time, difference) - np.interp(before, time, difference))
