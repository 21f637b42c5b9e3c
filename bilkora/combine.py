"""Imbalance and combining efficiency of the two power-unit arms."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import skrf


class TouchstoneError(ValueError):
    pass


def efficiency(s21a, s21b):
    """|S21a + S21b|^2 / (2 (|S21a|^2 + |S21b|^2)) of an ideal two-way in-phase combiner."""
    a = np.asarray(s21a, dtype=complex)
    b = np.asarray(s21b, dtype=complex)
    total = np.abs(a) ** 2 + np.abs(b) ** 2
    if np.any(total == 0):
        raise ValueError("both arms are zero, so the efficiency is undefined")
    result = np.abs(a + b) ** 2 / (2 * total)
    return float(result) if result.ndim == 0 else result


def imbalance(s21a, s21b):
    """Amplitude ratio in dB and phase difference in degrees, a less b, wrapped to +/-180."""
    a = np.asarray(s21a, dtype=complex)
    b = np.asarray(s21b, dtype=complex)
    if np.any(a == 0) or np.any(b == 0):
        raise ValueError("an arm is zero, so its phase is undefined")
    amplitude = 20 * np.log10(np.abs(a) / np.abs(b))
    phase = np.degrees(np.angle(a / b))
    if amplitude.ndim == 0:
        return float(amplitude), float(phase)
    return amplitude, phase


def _check_layout(path):
    """Refuse a file that is not a plain two-port table before scikit-rf reads it.

    scikit-rf reads some damaged files without complaint (it drops a row whose frequency
    goes backwards, and takes nan as a number), so the rows are checked here first.
    """
    rows = []
    options = 0
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.split("!", 1)[0].strip()
        if not text or text.startswith("["):
            continue
        if text.startswith("#"):
            options += 1
            continue
        fields = text.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TouchstoneError(f"{path}: line {number} is not numeric") from None
        if len(values) != 9:
            raise TouchstoneError(f"{path}: line {number} has {len(values)} numbers, a two-port row has 9")
        if not all(math.isfinite(value) for value in values):
            raise TouchstoneError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values[0])
    if options != 1:
        raise TouchstoneError(f"{path}: expected one option line, found {options}")
    if not rows:
        raise TouchstoneError(f"{path}: no data")
    if any(later <= earlier for earlier, later in zip(rows, rows[1:])):
        raise TouchstoneError(f"{path}: frequencies do not increase")
    return len(rows)


def read_arm(path, frequency):
    """S21 of a two-port Touchstone file at a frequency.

    Inside the file's range S21 is interpolated linearly in real and imaginary parts. Outside
    it, the nearest point is taken when it lies within 1% of the frequency.
    """
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: no such file")
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(f"{path}: a two-port Touchstone file ends in .s2p")
    count = _check_layout(path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: unreadable ({type(error).__name__}: {error})") from None
    if network.nports != 2:
        raise TouchstoneError(f"{path}: {network.nports} ports, expected 2")
    if len(network.f) != count:
        raise TouchstoneError(f"{path}: scikit-rf read {len(network.f)} of {count} rows")

    frequencies = network.f
    s21 = network.s[:, 1, 0]
    if frequencies[0] <= frequency <= frequencies[-1]:
        real = np.interp(frequency, frequencies, s21.real)
        imaginary = np.interp(frequency, frequencies, s21.imag)
        return complex(real, imaginary)
    nearest = int(np.argmin(np.abs(frequencies - frequency)))
    if abs(frequencies[nearest] - frequency) <= 0.01 * frequency:
        return complex(s21[nearest])
    raise TouchstoneError(f"{path}: {frequency / 1e9:g} GHz is outside its range of "
                          f"{frequencies[0] / 1e9:g} to {frequencies[-1] / 1e9:g} GHz")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bilkora.combine",
                                     description="Imbalance and combining efficiency of two arms.")
    parser.add_argument("first", help="Touchstone two-port of arm a")
    parser.add_argument("second", help="Touchstone two-port of arm b")
    parser.add_argument("--frequency", type=float, required=True, help="frequency in Hz")
    options = parser.parse_args(arguments)

    try:
        a = read_arm(options.first, options.frequency)
        b = read_arm(options.second, options.frequency)
        amplitude, phase = imbalance(a, b)
        combined = efficiency(a, b)
    except ValueError as error:
        print(f"combine: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in (amplitude, phase, combined)):
        print("combine: a result is not finite", file=sys.stderr)
        return 1

    print(f"amp_db = {amplitude:.6g}")
    print(f"phase_deg = {phase:.6g}")
    print(f"eff = {combined:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
