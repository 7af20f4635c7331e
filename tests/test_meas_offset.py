import numpy as np
import pytest

from meas import offset

VDD = 1.2


GUARD = 5e-6


def bisect(flip, lower=-0.02, upper=0.02, count=11):
    """Trials as the bench makes them around a known flip point: the bisection from
    latch state 0, then the final bracket, widened by GUARD, from both states."""
    trials = []
    for _ in range(count):
        level = 0.5 * (lower + upper)
        high = level > flip
        trials.append((level, high, 0))
        if high:
            upper = level
        else:
            lower = level
    return trials + [(lower - GUARD, False, state) for state in (0, 1)] + \
        [(upper + GUARD, True, state) for state in (0, 1)]


def log_text(held_a, held_b, trials):
    lines = ["Circuit: * parlo offset", f"residual {held_a:.9e} {held_b:.9e}", "tone 0.398"]
    lines += [f"trial {state} {level:.9e} {VDD * state:.6e} {VDD if high else 0.0:.6e}"
              for level, high, state in trials]
    return "\n".join(lines) + "\n"


# OFFSET FROM FLIP POINT AND RESIDUAL

def test_equal_and_opposite_add():
    assert offset.input_offset(1e-3, -1e-3) == pytest.approx(2e-3)
    assert offset.input_offset(-1e-3, 1e-3) == pytest.approx(-2e-3)


def test_equal_cancel():
    assert offset.input_offset(1.5e-3, 1.5e-3) == pytest.approx(0.0)


# FLIP POINT

@pytest.mark.parametrize("flip", [1.3e-3, -2.7e-3, 0.0])
def test_known_flip_point(flip):
    found, bracket = offset.flip_point(bisect(flip))
    assert bracket == pytest.approx(0.04 / 2 ** 11 + 2 * GUARD)
    assert abs(found - flip) <= bracket / 2


def test_trial_order_does_not_matter():
    trials = bisect(0.8e-3)
    assert offset.flip_point(trials) == offset.flip_point(list(reversed(trials)))


def test_bracket_from_the_closest_trials_of_both_states():
    trials = [(-3e-3, False, 0), (2e-3, True, 0), (-1e-3, False, 0), (1e-3, True, 0),
              (-0.5e-3, False, 0), (-1e-3, False, 1), (1e-3, True, 1), (3e-3, True, 1)]
    assert offset.flip_point(trials) == pytest.approx((0.0, 2e-3))
    assert offset.flip_point(trials[::-1]) == pytest.approx((0.0, 2e-3))


def test_no_flip_fails():
    with pytest.raises(ValueError, match="never flipped"):
        offset.flip_point([(level, False, state) for level, _, state in bisect(0.05)])
    with pytest.raises(ValueError, match="never flipped"):
        offset.flip_point([(level, True, state) for level, _, state in bisect(-0.05)])


def test_non_monotonic_fails():
    trials = [(-1e-3, True, 0), (1e-3, False, 0), (-1e-3, True, 1), (1e-3, False, 1)]
    with pytest.raises(ValueError, match="low at"):
        offset.flip_point(trials)


# STARTING STATE OF THE LATCH

@pytest.mark.parametrize("end", [-1, -3])
def test_bracket_that_follows_the_starting_state_fails(end):
    """A latch that has not decided reads its preset state: state 1 reads high at the
    lower end, or state 0 reads low at the upper end."""
    trials = bisect(0.3e-3)
    level, high, state = trials[end]
    trials[end] = (level, not high, state)
    with pytest.raises(ValueError, match="starting state"):
        offset.flip_point(trials)


def test_bracket_from_one_state_fails():
    trials = bisect(0.3e-3)
    with pytest.raises(ValueError, match="no level below the flip point was run from every latch state"):
        offset.flip_point([trial for trial in trials if not (trial[2] == 1 and not trial[1])])
    with pytest.raises(ValueError, match="no level above the flip point was run from every latch state"):
        offset.flip_point([trial for trial in trials if not (trial[2] == 1 and trial[1])])


def test_latch_not_in_its_preset_state_fails():
    lines = log_text(0.3, 0.3, bisect(0.0)).splitlines()
    # the last trial says state 1 but CMP sat low before CCLK
    fields = lines[-1].split()
    lines[-1] = " ".join(fields[:3] + ["0.0"] + fields[4:])
    with pytest.raises(ValueError, match="did not start in state 1"):
        offset.read_log("\n".join(lines) + "\n", VDD)


# DECISION TIME AND KICKBACK

def test_settling_time_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    output = np.clip((time - 2e-9) / 1e-9, 0, 1) * VDD
    # leaves 0.12 V at 2.1 ns, enters 1.08 V at 2.9 ns
    assert offset.settling_time(time, output, VDD, 2e-9) == pytest.approx(0.9e-9, rel=1e-3)
    assert offset.settling_time(time, VDD - output, VDD, 2e-9) == pytest.approx(0.9e-9, rel=1e-3)


def test_settling_time_of_a_quiet_output_is_zero():
    time = np.linspace(0, 10e-9, 101)
    assert offset.settling_time(time, np.full(101, VDD), VDD, 2e-9) == 0.0


def test_settling_time_of_an_undecided_output_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="not at a rail"):
        offset.settling_time(time, np.full(101, VDD / 2), VDD, 2e-9)


def test_kickback_and_shift_known():
    time = np.linspace(0, 10e-9, 1001)
    held_a = np.full(1001, 0.4)
    bump = 2e-3 * np.exp(-((time - 4e-9) / 0.5e-9) ** 2)
    held_b = 0.4 + 1e-3 + bump + np.where(time > 6e-9, 0.1e-3, 0.0)
    assert offset.kickback(time, held_a, held_b, 1e-9, 2e-9, 8e-9) == pytest.approx(2e-3, rel=1e-3)
    # swapped inputs give the same magnitude
    assert offset.kickback(time, held_b, held_a, 1e-9, 2e-9, 8e-9) == pytest.approx(2e-3, rel=1e-3)
    assert offset.held_shift(time, held_a, held_b, 1e-9, 9e-9) == pytest.approx(0.1e-3, abs=1e-9)
    assert offset.held_shift(time, held_b, held_a, 1e-9, 9e-9) == pytest.approx(-0.1e-3, abs=1e-9)


def test_kickback_outside_the_trace_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="outside"):
        offset.kickback(time, time, time, 1e-9, 2e-9, 12e-9)
    with pytest.raises(ValueError, match="outside"):
        offset.held_shift(time, time, time, -1e-9, 2e-9)


# LOG

def test_log_read_back():
    trials = bisect(-0.6e-3)
    held_a, held_b, found = offset.read_log(log_text(0.3012, 0.3007, trials), VDD)
    assert held_a == pytest.approx(0.3012)
    assert held_b == pytest.approx(0.3007)
    assert found == [(pytest.approx(level), high, state) for level, high, state in trials]


def test_log_sign_of_residual():
    held_a, held_b, _ = offset.read_log(log_text(0.300, 0.302, bisect(0.0)), VDD)
    assert held_b - held_a == pytest.approx(2e-3)


def test_log_without_residual_fails():
    text = log_text(0.3, 0.3, bisect(0.0)).replace("residual", "sampled")
    with pytest.raises(ValueError, match="one residual line"):
        offset.read_log(text, VDD)


def test_log_with_two_residuals_fails():
    text = log_text(0.3, 0.3, bisect(0.0)) + "residual 0.3 0.3\n"
    with pytest.raises(ValueError, match="one residual line"):
        offset.read_log(text, VDD)


def test_log_without_trials_fails():
    with pytest.raises(ValueError, match="no comparator trials"):
        offset.read_log(log_text(0.3, 0.3, []), VDD)


@pytest.mark.parametrize("line", ["trial 1e-3", "trial 0 five 0.0 1.2", "trial 1e-3 1.2 0.0",
                                  "trial 2 1e-3 0.0 1.2", "trial 0 1e-3 0.0 1.2 0.0"])
def test_garbled_trial_fails(line):
    text = log_text(0.3, 0.3, bisect(0.0)) + line + "\n"
    with pytest.raises(ValueError, match="garbled"):
        offset.read_log(text, VDD)


def test_undecided_comparator_fails():
    text = log_text(0.3, 0.3, bisect(0.0)) + f"trial 0 1.0e-05 0.0 {VDD / 2:.6e}\n"
    with pytest.raises(ValueError, match="undecided"):
        offset.read_log(text, VDD)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        offset.read_log("", VDD)
