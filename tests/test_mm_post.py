import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("mm_post", ROOT / "benches" / "mm_post.py")
mm_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mm_post)


def write_arms(folder, first, second):
    frequencies = np.linspace(57e9, 64e9, 15)
    rows = [[f, first.real, first.imag, f, second.real, second.imag] for f in frequencies]
    np.savetxt(folder / "arms.dat", rows)


@pytest.mark.parametrize("first, second, amp, phase, eff", [
    (1.0 + 0j, 0.5 + 0j, 6.0206, 0.0, 0.9),
    (0.5 + 0j, 1.0 + 0j, -6.0206, 0.0, 0.9),
    (np.exp(1j * np.radians(10)), np.exp(1j * np.radians(40)), 0.0, -30.0, 0.933),
    (np.exp(1j * np.radians(40)), np.exp(1j * np.radians(10)), 0.0, 30.0, 0.933),
])
def test_known_arms(tmp_path, capsys, first, second, amp, phase, eff):
    write_arms(tmp_path, first, second)
    assert mm_post.main(tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["amp_db"]) == pytest.approx(amp, abs=1e-3)
    assert float(printed["phase_deg"]) == pytest.approx(phase, abs=1e-3)
    assert float(printed["eff"]) == pytest.approx(eff, abs=1e-3)


def test_missing_arms_fail(tmp_path, capsys):
    with pytest.raises(OSError):
        mm_post.main(tmp_path)
    assert " = " not in capsys.readouterr().out


def test_garbled_arms_fail(tmp_path, capsys):
    (tmp_path / "arms.dat").write_text("5.7e10 1 0\n6.0e10 1\n")
    with pytest.raises(ValueError):
        mm_post.main(tmp_path)
    assert " = " not in capsys.readouterr().out


def test_current_arms_are_scaled_by_the_load(tmp_path, capsys):
    # 0.1 A and -0.02j A over 1 V of EMF are 5 and -1j as plain ratios
    write_arms(tmp_path, 0.1 + 0j, -0.02j)
    assert mm_post.main(tmp_path) == 0
    capsys.readouterr()
    assert mm_post.combine.read_arm(tmp_path / "arm_a.s2p", 60e9) == pytest.approx(5.0)
    assert mm_post.combine.read_arm(tmp_path / "arm_b.s2p", 60e9) == pytest.approx(-1j)


# four arms

def write_many(folder, values):
    frequencies = np.linspace(57e9, 64e9, 15)
    rows = [[number for value in values for number in (f, value.real, value.imag)] for f in frequencies]
    np.savetxt(folder / "arms.dat", rows)


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


# 1.5, 0.5, 1 and 1 about a mean of 0.75 at 30 degrees, as currents over 50 ohm
FOUR = [1.5 * np.exp(1j * np.radians(30)), 0.5 * np.exp(1j * np.radians(30)),
        np.exp(1j * np.radians(90)), np.exp(1j * np.radians(-30))]


def test_four_known_arms(tmp_path, capsys):
    write_many(tmp_path, [value / 50 for value in FOUR])
    assert mm_post.main(tmp_path) == 0
    figures = printed(capsys)
    assert figures["amp_1_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["amp_2_db"] == pytest.approx(-3.5218, abs=1e-3)
    assert figures["phase_3_deg"] == pytest.approx(60, abs=1e-3)
    assert figures["phase_4_deg"] == pytest.approx(-60, abs=1e-3)
    assert figures["amp_spread_db"] == pytest.approx(9.5424, abs=1e-3)
    assert figures["phase_spread_deg"] == pytest.approx(120, abs=1e-3)
    assert figures["eff"] == pytest.approx(0.5, abs=1e-4)
    assert mm_post.combine.read_arm(tmp_path / "arm_a2.s2p", 60e9) == pytest.approx(1j)
    assert mm_post.combine.read_arm(tmp_path / "arm_b2.s2p", 60e9) == pytest.approx(FOUR[3])


def test_four_known_arms_in_the_other_order(tmp_path, capsys):
    write_many(tmp_path, [value / 50 for value in FOUR[::-1]])
    assert mm_post.main(tmp_path) == 0
    figures = printed(capsys)
    assert figures["amp_1_db"] == pytest.approx(2.4988, abs=1e-3)
    assert figures["phase_1_deg"] == pytest.approx(-60, abs=1e-3)
    assert figures["phase_2_deg"] == pytest.approx(60, abs=1e-3)
    assert figures["amp_4_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["amp_spread_db"] == pytest.approx(9.5424, abs=1e-3)
    assert figures["eff"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("rows", [
    # one arm
    "5.7e10 1 0\n6.0e10 1 0\n",
    # a column short of the fourth arm
    "5.7e10 1 0 5.7e10 1 0 5.7e10 1 0 5.7e10 1\n6.0e10 1 0 6.0e10 1 0 6.0e10 1 0 6.0e10 1\n",
    # the third arm on other frequencies
    "5.7e10 1 0 5.7e10 1 0 5.8e10 1 0 5.7e10 1 0\n6.0e10 1 0 6.0e10 1 0 6.1e10 1 0 6.0e10 1 0\n",
    # one frequency only
    "6.0e10 1 0 6.0e10 1 0 6.0e10 1 0 6.0e10 1 0\n",
])
def test_garbled_four_arms_fail(tmp_path, capsys, rows):
    (tmp_path / "arms.dat").write_text(rows)
    with pytest.raises(ValueError):
        mm_post.main(tmp_path)
    assert " = " not in capsys.readouterr().out
