"""Combining efficiency, imbalance and Touchstone reading of the arms."""

import re
import subprocess
import sys

import numpy as np
import pytest
import skrf

from bilkora import spice
from bilkora.combine import TouchstoneError, against_mean, efficiency, imbalance, read_arm

CASES = spice.ROOT / "tests" / "cases"
RESULT = re.compile(r"(?m)^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.eE]+\s*$")


def arm(amplitude, degrees):
    return amplitude * np.exp(1j * np.radians(degrees))


# efficiency, known cases

def test_equal_in_phase():
    assert efficiency(arm(1, 0), arm(1, 0)) == pytest.approx(1.0, abs=5e-4)


def test_equal_in_quadrature():
    assert efficiency(arm(1, 0), arm(1, 90)) == pytest.approx(0.5, abs=5e-4)


def test_equal_at_10_and_40_degrees():
    assert efficiency(arm(1, 10), arm(1, 40)) == pytest.approx(0.933, abs=5e-4)


def test_first_phase_flipped():
    assert efficiency(arm(1, -10), arm(1, 40)) == pytest.approx(0.821, abs=5e-4)


def test_unequal_amplitudes_in_either_order():
    assert efficiency(arm(1, 0), arm(0.5, 0)) == pytest.approx(0.9, abs=5e-4)
    assert efficiency(arm(0.5, 0), arm(1, 0)) == pytest.approx(0.9, abs=5e-4)


def test_efficiency_of_arrays():
    first = np.array([arm(1, 0), arm(1, 10), arm(1, -10)])
    second = np.array([arm(1, 90), arm(1, 40), arm(1, 40)])
    assert np.allclose(efficiency(first, second), [0.5, 0.9330, 0.8214], atol=5e-4)


def test_efficiency_of_two_dead_arms_fails():
    with pytest.raises(ValueError):
        efficiency(0, 0)


# imbalance

def test_imbalance_in_either_order():
    amplitude, phase = imbalance(arm(1, 10), arm(0.5, 40))
    assert amplitude == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert phase == pytest.approx(-30, abs=1e-9)
    amplitude, phase = imbalance(arm(0.5, 40), arm(1, 10))
    assert amplitude == pytest.approx(-20 * np.log10(2), abs=1e-9)
    assert phase == pytest.approx(30, abs=1e-9)


def test_imbalance_wraps_the_phase():
    _, phase = imbalance(arm(1, 170), arm(1, -170))
    assert phase == pytest.approx(-20, abs=1e-9)
    _, phase = imbalance(arm(1, -170), arm(1, 170))
    assert phase == pytest.approx(20, abs=1e-9)


# Touchstone files

def test_read_arm_at_a_point():
    assert read_arm(CASES / "arm_a.s2p", 60e9) == pytest.approx(arm(0.9, 10), abs=1e-9)
    assert read_arm(CASES / "arm_b.s2p", 60e9) == pytest.approx(arm(0.8, 40), abs=1e-9)


def test_read_arm_interpolates_and_extends_by_one_percent():
    assert read_arm(CASES / "arm_a.s2p", 59e9) == pytest.approx((arm(0.92, 14) + arm(0.9, 10)) / 2, abs=1e-9)
    assert read_arm(CASES / "arm_a.s2p", 62.5e9) == pytest.approx(arm(0.88, 6), abs=1e-9)
    with pytest.raises(TouchstoneError, match="outside"):
        read_arm(CASES / "arm_a.s2p", 64e9)
    with pytest.raises(TouchstoneError, match="outside"):
        read_arm(CASES / "arm_a.s2p", 50e9)


def test_read_back_a_written_file(tmp_path):
    frequency = skrf.Frequency.from_f([57e9, 60e9, 64e9], unit="hz")
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 1, 0] = [arm(0.7, -20), arm(0.75, -25), arm(0.8, -30)]
    s[:, 0, 1] = 0.01
    skrf.Network(frequency=frequency, s=s, z0=50).write_touchstone(str(tmp_path / "written"))
    assert read_arm(tmp_path / "written.s2p", 60e9) == pytest.approx(arm(0.75, -25), abs=1e-6)


@pytest.mark.parametrize("name", ["garbled.s2p", "backwards.s2p", "one_port.s2p", "one_port.s1p",
                                  "not_finite.s2p", "missing.s2p"])
def test_bad_files_fail(name):
    with pytest.raises(TouchstoneError):
        read_arm(CASES / name, 60e9)


# command line

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "bilkora.combine", *map(str, arguments)], cwd=spice.ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_prints_the_figures():
    done = command(CASES / "arm_a.s2p", CASES / "arm_b.s2p", "--frequency", "60e9")
    assert done.returncode == 0, done.stderr
    figures = spice.values(done.stdout)
    assert set(figures) == {"amp_db", "phase_deg", "eff"}
    assert figures["amp_db"] == pytest.approx(20 * np.log10(0.9 / 0.8), abs=1e-4)
    assert figures["phase_deg"] == pytest.approx(-30, abs=1e-4)
    expected = abs(arm(0.9, 10) + arm(0.8, 40)) ** 2 / (2 * (0.81 + 0.64))
    assert figures["eff"] == pytest.approx(expected, abs=1e-5)


def test_command_in_the_other_order():
    figures = spice.values(command(CASES / "arm_b.s2p", CASES / "arm_a.s2p", "--frequency", "60e9").stdout)
    assert figures["amp_db"] == pytest.approx(-20 * np.log10(0.9 / 0.8), abs=1e-4)
    assert figures["phase_deg"] == pytest.approx(30, abs=1e-4)


@pytest.mark.parametrize("arguments", [
    ("garbled.s2p", "arm_b.s2p", "--frequency", "60e9"),
    ("arm_a.s2p", "missing.s2p", "--frequency", "60e9"),
    ("arm_a.s2p", "arm_b.s2p", "--frequency", "90e9"),
    ("arm_a.s2p", "arm_b.s2p"),
])
def test_command_fails_without_a_result(arguments):
    done = command(*[CASES / value if value.endswith(".s2p") else value for value in arguments])
    assert done.returncode != 0
    assert not RESULT.search(done.stdout + done.stderr)


# efficiency of four arms

FOUR = [arm(1.5, 30), arm(0.5, 30), arm(1, 90), arm(1, -30)]
FOUR_FILES = ["arm4_a1.s2p", "arm4_b1.s2p", "arm4_a2.s2p", "arm4_b2.s2p"]


def test_four_equal_in_phase():
    assert efficiency(*[arm(1, 0)] * 4) == pytest.approx(1.0, abs=1e-12)


def test_four_with_one_dead():
    assert efficiency(arm(1, 0), arm(1, 0), arm(1, 0), 0) == pytest.approx(0.75, abs=1e-12)
    assert efficiency(0, arm(1, 0), arm(1, 0), arm(1, 0)) == pytest.approx(0.75, abs=1e-12)


def test_four_in_quadrature_cancel():
    assert efficiency(arm(1, 0), arm(1, 90), arm(1, 180), arm(1, 270)) == pytest.approx(0.0, abs=1e-12)


def test_four_unequal_in_either_order():
    # 2.5^2 / (4 * 1.75)
    assert efficiency(1, 0.5, 0.5, 0.5) == pytest.approx(0.892857, abs=1e-6)
    assert efficiency(0.5, 0.5, 0.5, 1) == pytest.approx(0.892857, abs=1e-6)
    # |3 + j|^2 / (4 * 4)
    assert efficiency(arm(1, 0), arm(1, 0), arm(1, 0), arm(1, 90)) == pytest.approx(0.625, abs=1e-12)
    assert efficiency(arm(1, 90), arm(1, 0), arm(1, 0), arm(1, 0)) == pytest.approx(0.625, abs=1e-12)
    # |3 at 30 degrees|^2 / (4 * 4.5)
    assert efficiency(*FOUR) == pytest.approx(0.5, abs=1e-12)
    assert efficiency(*FOUR[::-1]) == pytest.approx(0.5, abs=1e-12)


def test_three_arms():
    assert efficiency(1, 1, 0) == pytest.approx(2 / 3, abs=1e-12)


def test_efficiency_of_four_arrays():
    first = np.array([arm(1, 0), arm(1, 0)])
    rest = np.array([arm(1, 0), 0])
    assert np.allclose(efficiency(first, first, first, rest), [1.0, 0.75], atol=1e-12)


@pytest.mark.parametrize("arms", [
    (),
    (arm(1, 0),),
    (0, 0, 0, 0),
    (np.array([1, 1]), 1, 1, 1),
    (np.array([1, 1]), np.array([1, 1, 1])),
    ("garbled", 1, 1, 1),
    (None, 1, 1, 1),
    (np.nan, 1),
])
def test_efficiency_of_bad_arms_fails(arms):
    with pytest.raises(ValueError):
        efficiency(*arms)


# against the mean

def test_against_mean_in_either_order():
    # the mean is 0.75 at 30 degrees
    amplitudes, phases = against_mean(*FOUR)
    expected = 20 * np.log10([2, 2 / 3, 4 / 3, 4 / 3])
    assert np.allclose(amplitudes, expected, atol=1e-9)
    assert np.allclose(phases, [0, 0, 60, -60], atol=1e-9)
    amplitudes, phases = against_mean(*FOUR[::-1])
    assert np.allclose(amplitudes, expected[::-1], atol=1e-9)
    assert np.allclose(phases, [-60, 60, 0, 0], atol=1e-9)


def test_against_mean_wraps_the_phase():
    _, phases = against_mean(arm(1, 170), arm(1, -170), arm(1, 180), arm(1, 180))
    assert np.allclose(phases, [-10, 10, 0, 0], atol=1e-9)


def test_against_mean_of_arrays():
    first = np.array([arm(1.5, 30), arm(1, 0)])
    second = np.array([arm(0.5, 30), arm(1, 0)])
    amplitudes, phases = against_mean(first, second)
    assert amplitudes.shape == (2, 2)
    assert np.allclose(amplitudes[:, 0], 20 * np.log10([1.5, 0.5]), atol=1e-9)
    assert np.allclose(amplitudes[:, 1], 0, atol=1e-9)
    assert np.allclose(phases, 0, atol=1e-9)


@pytest.mark.parametrize("arms", [
    (arm(1, 0), arm(1, 90), arm(1, 180), arm(1, 270)),
    (1, 1, 1, 0),
    (1,),
    (1, "garbled", 1, 1),
    (1, None),
])
def test_against_mean_of_bad_arms_fails(arms):
    with pytest.raises(ValueError):
        against_mean(*arms)


# command line with four arms

def test_command_prints_four_arms():
    done = command(*[CASES / name for name in FOUR_FILES], "--frequency", "60e9")
    assert done.returncode == 0, done.stderr
    figures = spice.values(done.stdout)
    assert list(figures) == ["amp_1_db", "phase_1_deg", "amp_2_db", "phase_2_deg", "amp_3_db", "phase_3_deg",
                             "amp_4_db", "phase_4_deg", "amp_spread_db", "phase_spread_deg", "eff"]
    amplitudes = 20 * np.log10([2, 2 / 3, 4 / 3, 4 / 3])
    for number, (amplitude, phase) in enumerate(zip(amplitudes, [0, 0, 60, -60]), start=1):
        assert figures[f"amp_{number}_db"] == pytest.approx(amplitude, abs=1e-4)
        assert figures[f"phase_{number}_deg"] == pytest.approx(phase, abs=1e-4)
    assert figures["amp_spread_db"] == pytest.approx(20 * np.log10(3), abs=1e-4)
    assert figures["phase_spread_deg"] == pytest.approx(120, abs=1e-4)
    assert figures["eff"] == pytest.approx(0.5, abs=1e-5)


def test_command_with_four_arms_in_the_other_order():
    done = command(*[CASES / name for name in FOUR_FILES[::-1]], "--frequency", "60e9")
    assert done.returncode == 0, done.stderr
    figures = spice.values(done.stdout)
    assert figures["amp_1_db"] == pytest.approx(20 * np.log10(4 / 3), abs=1e-4)
    assert figures["phase_1_deg"] == pytest.approx(-60, abs=1e-4)
    assert figures["phase_2_deg"] == pytest.approx(60, abs=1e-4)
    assert figures["amp_4_db"] == pytest.approx(20 * np.log10(2), abs=1e-4)
    assert figures["amp_spread_db"] == pytest.approx(20 * np.log10(3), abs=1e-4)
    assert figures["phase_spread_deg"] == pytest.approx(120, abs=1e-4)
    assert figures["eff"] == pytest.approx(0.5, abs=1e-5)


def test_command_with_three_arms():
    done = command(*[CASES / name for name in FOUR_FILES[:3]], "--frequency", "60e9")
    assert done.returncode == 0, done.stderr
    figures = spice.values(done.stdout)
    assert "amp_3_db" in figures and "amp_4_db" not in figures
    # |2 at 30 degrees + 1 at 90 degrees|^2 = 7, over 3 * 3.5
    assert figures["eff"] == pytest.approx(2 / 3, abs=1e-5)


@pytest.mark.parametrize("names", [
    ["arm4_a1.s2p"],
    ["arm4_a1.s2p", "arm4_b1.s2p", "garbled.s2p", "arm4_b2.s2p"],
    ["arm4_a1.s2p", "arm4_b1.s2p", "arm4_a2.s2p", "missing.s2p"],
])
def test_command_with_a_bad_arm_fails(names):
    done = command(*[CASES / name for name in names], "--frequency", "60e9")
    assert done.returncode != 0
    assert not RESULT.search(done.stdout + done.stderr)
