import pytest

from meas import offset

VDD = 1.2


def bisect(flip, lower=-0.02, upper=0.02, count=11):
    """Trials as the bench's bisection makes them around a known flip point."""
    trials = []
    for _ in range(count):
        level = 0.5 * (lower + upper)
        high = level > flip
        trials.append((level, high))
        if high:
            upper = level
        else:
            lower = level
    return trials


def log_text(held_a, held_b, trials):
    lines = ["Circuit: * parlo offset", f"residual {held_a:.9e} {held_b:.9e}", "tone 0.398"]
    lines += [f"trial {level:.9e} {VDD if high else 0.0:.6e}" for level, high in trials]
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
    assert bracket == pytest.approx(0.04 / 2 ** 11)
    assert abs(found - flip) <= bracket


def test_trial_order_does_not_matter():
    trials = bisect(0.8e-3)
    assert offset.flip_point(trials) == offset.flip_point(list(reversed(trials)))


def test_bracket_from_the_closest_trials():
    trials = [(-3e-3, False), (2e-3, True), (-1e-3, False), (1e-3, True)]
    assert offset.flip_point(trials) == pytest.approx((0.0, 2e-3))
    assert offset.flip_point(trials[::-1]) == pytest.approx((0.0, 2e-3))


def test_no_flip_fails():
    with pytest.raises(ValueError, match="never flipped"):
        offset.flip_point([(level, False) for level, _ in bisect(0.05)])
    with pytest.raises(ValueError, match="never flipped"):
        offset.flip_point([(level, True) for level, _ in bisect(-0.05)])


def test_non_monotonic_fails():
    with pytest.raises(ValueError, match="low at"):
        offset.flip_point([(-1e-3, True), (1e-3, False)])


# LOG

def test_log_read_back():
    trials = bisect(-0.6e-3)
    held_a, held_b, found = offset.read_log(log_text(0.3012, 0.3007, trials), VDD)
    assert held_a == pytest.approx(0.3012)
    assert held_b == pytest.approx(0.3007)
    assert found == [(pytest.approx(level), high) for level, high in trials]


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


@pytest.mark.parametrize("line", ["trial 1e-3", "trial five 1.2", "trial 1e-3 1.2 0.0"])
def test_garbled_trial_fails(line):
    text = log_text(0.3, 0.3, bisect(0.0)) + line + "\n"
    with pytest.raises(ValueError, match="garbled"):
        offset.read_log(text, VDD)


def test_undecided_comparator_fails():
    text = log_text(0.3, 0.3, bisect(0.0)) + f"trial 1.0e-05 {VDD / 2:.6e}\n"
    with pytest.raises(ValueError, match="undecided"):
        offset.read_log(text, VDD)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        offset.read_log("", VDD)
