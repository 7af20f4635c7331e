import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from meas import sparam

CASES = Path(__file__).parent / "cases" / "meas"


def touchstone(tmp_path, freq, s, options="# Hz S RI R 50"):
    lines = ["! test network", options]
    for f, matrix in zip(freq, s):
        pairs = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(" ".join([f"{f:.9e}"] + [f"{x.real:.9e} {x.imag:.9e}" for x in pairs]))
    path = tmp_path / "network.s2p"
    path.write_text("\n".join(lines) + "\n")
    return path


def network(freq, s11=0.0, s21=0.0, s12=0.0, s22=0.0):
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)


def geometric_mu(s):
    # Distance from the centre of the load plane to the image of |Gamma_in| = 1.
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    det = s11 * s22 - s12 * s21
    circle = np.exp(1j * np.linspace(0, 2 * np.pi, 100001))
    return np.min(np.abs((circle - s11) / (s22 * circle - det)))


FREQ = np.linspace(2.0e9, 2.8e9, 9)


# NGSPICE CASES

def test_lc_section_matches_analytic_network():
    measured = sparam.read(CASES / "lc_section.s2p")
    media = skrf.media.DefinedGammaZ0(frequency=measured.frequency, z0=50)
    expected = media.inductor(3.3e-9) ** media.shunt_capacitor(1.2e-12) ** media.resistor(20)
    assert measured.f[0] == 1e9 and measured.f[-1] == 3e9
    assert np.allclose(measured.s, expected.s, atol=1e-6)
    assert np.allclose(measured.z0, 50)


def test_unilateral_order_of_s21_and_s12():
    measured = sparam.read(CASES / "unilateral.s2p")
    f = measured.f[0]
    z_out = 1 / (1 / 200 + 1 / 50 + 2j * np.pi * f * 0.5e-12)
    s21 = -2 * 40e-3 * (100 / 150) * z_out
    assert measured.s[0, 1, 0] == pytest.approx(s21, abs=1e-6)
    assert sparam.s_db(measured, "S21", f) == pytest.approx(20 * np.log10(abs(s21)), abs=1e-5)
    assert sparam.s_db(measured, "S11", f) == pytest.approx(20 * np.log10(1 / 3), abs=1e-5)
    assert sparam.s_db(measured, "S12", f) == -np.inf


def test_ngspice_writes_the_committed_case(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this case"
    shutil.copy(CASES / "lc_section.cir", tmp_path)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "lc_section.cir"], cwd=tmp_path, env=environment,
                   capture_output=True, check=True, timeout=60)
    fresh = sparam.read(tmp_path / "lc_section.s2p")
    committed = sparam.read(CASES / "lc_section.s2p")
    assert np.allclose(fresh.s, committed.s, atol=1e-6)


# S_DB AND WORST_DB

def test_s_db_attenuator_and_interpolation():
    s21 = np.linspace(0.5, 0.25j, len(FREQ))
    pad = network(FREQ, s21=s21, s12=s21)
    assert sparam.s_db(pad, "S21", FREQ[0]) == pytest.approx(-6.0206, abs=1e-4)
    middle = (FREQ[3] + FREQ[4]) / 2
    expected = 20 * np.log10(abs((s21[3] + s21[4]) / 2))
    assert sparam.s_db(pad, "s21", middle) == pytest.approx(expected, abs=1e-9)
    with pytest.raises(ValueError, match="outside the data"):
        sparam.s_db(pad, "S21", 2.9e9)
    with pytest.raises(ValueError, match="outside the data"):
        sparam.s_db(pad, "S21", 1.9e9)


@pytest.mark.parametrize("direction", [1, -1])
def test_worst_db_takes_the_larger_edge(direction):
    magnitude = np.linspace(0.1, 0.5, len(FREQ))[::direction]
    match = network(FREQ, s11=magnitude, s22=0.01)
    low, high = 2.25e9, 2.55e9
    inner = max(np.interp(low, FREQ, magnitude), np.interp(high, FREQ, magnitude))
    assert sparam.worst_db(match, "S11", low, high) == pytest.approx(20 * np.log10(inner))
    assert sparam.worst_db(match, "S22", low, high) == pytest.approx(-40)


@pytest.mark.parametrize("position", [2, 6])
def test_worst_db_finds_an_inner_point(position):
    magnitude = np.full(len(FREQ), 0.1)
    magnitude[position] = 0.4
    magnitude[0] = magnitude[-1] = 0.9
    match = network(FREQ, s22=magnitude * np.exp(1j * position))
    assert sparam.worst_db(match, "S22", FREQ[1], FREQ[-2]) == pytest.approx(20 * np.log10(0.4))
    assert sparam.worst_db(match, "S22", FREQ[0], FREQ[1]) == pytest.approx(20 * np.log10(0.9))


def test_band_checks():
    match = network(FREQ, s11=0.1)
    with pytest.raises(ValueError, match="swapped"):
        sparam.worst_db(match, "S11", 2.6e9, 2.2e9)
    with pytest.raises(ValueError, match="outside the data"):
        sparam.worst_db(match, "S11", 2.2e9, 3.0e9)
    with pytest.raises(ValueError, match="form"):
        sparam.worst_db(match, "S1", 2.2e9, 2.6e9)
    with pytest.raises(ValueError, match="does not exist"):
        sparam.s_db(match, "S31", 2.4e9)


# STABILITY

def test_mu_of_a_matched_attenuator():
    pad = network(FREQ, s21=0.5, s12=0.5)
    # (1 - 0) / (0 + 0.25)
    assert sparam.mu_min(pad, 2.4e9, 2.5e9) == pytest.approx(4.0)


def test_mu_of_a_potentially_unstable_two_port():
    s = np.array([[0.5, 0.3], [2.0, 0.5]], dtype=complex)
    amplifier = network(FREQ, s11=s[0, 0], s12=s[0, 1], s21=s[1, 0], s22=s[1, 1])
    # det = 0.25 - 0.6, mu = 0.75 / (|0.5 + 0.5 * 0.35| + 0.6)
    assert sparam.mu_min(amplifier, 2.4e9, 2.5e9) == pytest.approx(0.75 / 1.275)
    assert sparam.mu_min(amplifier, 2.4e9, 2.5e9) == pytest.approx(geometric_mu(s), rel=1e-6)


def test_mu_against_geometry_for_complex_two_ports():
    for s in ([[0.2j, 0.05], [3.0, -0.3 + 0.4j]], [[0.6 - 0.2j, 0.1j], [2.5, 0.4]]):
        s = np.array(s, dtype=complex)
        assert sparam.mu(s) == pytest.approx(geometric_mu(s), rel=1e-6)


@pytest.mark.parametrize("direction", [1, -1])
def test_mu_min_over_the_band(direction):
    feedback = np.linspace(0.05, 0.4, len(FREQ))[::direction]
    amplifier = network(FREQ, s11=0.5, s21=2.0, s12=feedback, s22=0.5)
    values = sparam.mu(amplifier.s)
    inside = (FREQ >= FREQ[2]) & (FREQ <= FREQ[5])
    assert sparam.mu_min(amplifier, FREQ[2], FREQ[5]) == pytest.approx(values[inside].min())
    assert values[inside].min() > values.min()


# BEST

@pytest.mark.parametrize("values, index", [
    ([3.0, 1.0, 2.0], 0),
    ([1.0, 2.0, 3.0], 2),
    ((-5, -1, -3), 1),
    ([1.0, 3.0, 3.0], 1),
    (np.array([2.0]), 0),
])
def test_best(values, index):
    assert sparam.best(values) == index


@pytest.mark.parametrize("values, message", [
    ([], "no values"),
    ([1.0, float("nan"), 2.0], "NaN"),
    (["a", 1], "not numbers"),
    ([[1, 2], [3, 4]], "flat"),
])
def test_best_rejects(values, message):
    with pytest.raises(ValueError, match=message):
        sparam.best(values)


# TOUCHSTONE INPUT

def test_options_units_and_formats(tmp_path):
    path = tmp_path / "ma.s2p"
    path.write_text("# GHz S MA R 75\n"
                    "2.4 0.5 90 0.25 180 0.1 0 0.2 -90 ! inline comment\n"
                    "2.5 0.5 90 0.25 180 0.1 0 0.2 -90\n")
    read = sparam.read(path)
    assert read.f[0] == pytest.approx(2.4e9)
    assert np.allclose(read.z0, 75)
    assert read.s[0, 0, 0] == pytest.approx(0.5j)
    assert read.s[0, 1, 0] == pytest.approx(-0.25)
    assert read.s[0, 0, 1] == pytest.approx(0.1)
    assert read.s[0, 1, 1] == pytest.approx(-0.2j)
    path.write_text("# MHz S DB R 50\n2400 -6.0206 0 -20 0 -20 0 -6.0206 0\n")
    assert sparam.read(path).s[0, 1, 0] == pytest.approx(0.1)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="not found"):
        sparam.read(tmp_path / "absent.s2p")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [], "no option line"),
    (lambda lines: lines[:2], "no data"),
    (lambda lines: [lines[0]] + lines[2:], "data before the option line"),
    (lambda lines: lines[:3] + [lines[1]] + lines[3:], "second option line"),
    (lambda lines: lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:], ":4: not a number"),
    (lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0] + " 0.1x"] + lines[4:], "not a two-port"),
    (lambda lines: lines[:3] + [lines[3] + " 0.1"] + lines[4:], ":4: 10 numbers"),
    (lambda lines: lines[:3] + [" ".join(lines[3].split()[:7])] + lines[4:], ":4: 7 numbers"),
    (lambda lines: lines[:2] + [lines[3], lines[2]] + lines[4:], "not strictly increasing"),
    (lambda lines: lines[:3] + [lines[3].split()[0] + " nan" * 8] + lines[4:], "not finite"),
    (lambda lines: [lines[0], "# Hz Y RI R 50"] + lines[2:], "only S"),
    (lambda lines: [lines[0], "# Hz S RI R -50"] + lines[2:], "positive"),
    (lambda lines: [lines[0], "# Hz S XY R 50"] + lines[2:], "unknown option"),
])
def test_garbled(tmp_path, edit, message):
    good = touchstone(tmp_path, FREQ, network(FREQ, s11=0.1, s21=0.9, s12=0.9, s22=0.2).s)
    lines = good.read_text().splitlines()
    good.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(ValueError, match=message):
        sparam.read(good)
