import math

import numpy as np
import pytest

from meas import tank

COIL = 2e-9


def parallel_rlc(frequency, capacitance, resistance=300.0):
    omega = 2 * np.pi * frequency
    admittance = 1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * COIL)
    return np.abs(1 / admittance)


def resonance_of(capacitance):
    return 1 / (2 * math.pi * math.sqrt(COIL * capacitance))


# RESONANCE

@pytest.mark.parametrize("capacitance", [1.5e-12, 2.2e-12, 3.1e-12])
def test_resonance_of_known_tank(capacitance):
    frequency = np.linspace(1.2e9, 4.2e9, 1001)
    found = tank.resonance(frequency, parallel_rlc(frequency, capacitance))
    assert found == pytest.approx(resonance_of(capacitance), rel=2e-4)


def test_resonance_between_points():
    frequency = np.array([1.0, 2.0, 3.0, 4.0]) * 1e9
    impedance = 10 - (frequency / 1e9 - 2.3) ** 2
    assert tank.resonance(frequency, impedance) == pytest.approx(2.3e9)


def test_peak_at_the_edge_fails():
    frequency = np.linspace(1e9, 2e9, 11)
    with pytest.raises(ValueError, match="no resonance"):
        tank.resonance(frequency, frequency)
    with pytest.raises(ValueError, match="no resonance"):
        tank.resonance(frequency, -frequency)


@pytest.mark.parametrize("frequency, impedance", [
    ([], []),
    ([1e9, 2e9], [1.0, 2.0]),
    ([1e9, 2e9, 3e9], [1.0, 2.0]),
    ([1e9, 2e9, 3e9], [1.0, float("nan"), 2.0]),
    ([1e9, 3e9, 2e9], [1.0, 3.0, 2.0]),
    ([1e9, 2e9, 4e9, 5e9], [1.0, 3.0, 2.0, 1.0]),
])
def test_bad_sweep_fails(frequency, impedance):
    with pytest.raises(ValueError):
        tank.resonance(frequency, impedance)


# STEPS

def test_steps_of_known_bank():
    capacitance = {0: 1.0e-12, 1: 1.1e-12, 2: 1.15e-12}
    steps = tank.capacitance_steps({code: resonance_of(value) for code, value in capacitance.items()})
    assert steps[0] == pytest.approx(0.10)
    assert steps[1] == pytest.approx(0.05 / 1.1)
    assert set(steps) == {0, 1}


def test_falling_capacitance_is_a_negative_step():
    steps = tank.capacitance_steps({0: resonance_of(1.0e-12), 1: resonance_of(0.9e-12)})
    assert steps[0] == pytest.approx(-0.10)


def test_smallest_step_in_both_orders():
    assert tank.smallest_step({0: 0.05, 1: 0.02}) == (1, 0.02)
    assert tank.smallest_step({0: 0.02, 1: 0.05}) == (0, 0.02)
    assert tank.smallest_step({0: 0.05, 1: -0.01, 2: 0.03}) == (1, -0.01)


@pytest.mark.parametrize("resonances", [{}, {0: 3e9}, {0: 3e9, 2: 2e9}, {1: 3e9, 2: 2e9},
                                        {0: 3e9, 1: float("nan")}, {0: 3e9, 1: 0.0}])
def test_bad_resonances_fail(resonances):
    with pytest.raises(ValueError):
        tank.capacitance_steps(resonances)


def test_no_steps_fail():
    with pytest.raises(ValueError):
        tank.smallest_step({})
