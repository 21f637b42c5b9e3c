"""Imbalance and combining efficiency of the power-unit arms."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import skrf


class TouchstoneError(ValueError):
    pass


def _stack(arms):
    """The arms as one complex array, arm first."""
    if len(arms) < 2:
        raise ValueError(f"at least two arms are needed, {len(arms)} given")
    try:
        values = [np.asarray(arm, dtype=complex) for arm in arms]
    except (TypeError, ValueError) as error:
        raise ValueError(f"an arm is not a complex number ({error})") from None
    shapes = {value.shape for value in values}
    if len(shapes) != 1:
        raise ValueError(f"the arms differ in shape: {sorted(shapes)}")
    stacked = np.stack(values)
    # np.asarray turns None into nan, so a missing arm shows up here
    if not np.all(np.isfinite(stacked)):
        raise ValueError("an arm is not finite")
    return stacked


def efficiency(*arms):
    """|a1 + ... + aN|^2 / (N (|a1|^2 + ... + |aN|^2)) of an ideal N-way in-phase combiner."""
    stacked = _stack(arms)
    total = np.sum(np.abs(stacked) ** 2, axis=0)
    if np.any(total == 0):
        raise ValueError("every arm is zero, so the efficiency is undefined")
    result = np.abs(np.sum(stacked, axis=0)) ** 2 / (len(arms) * total)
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


def against_mean(*arms):
    """Each arm's amplitude in dB and phase in degrees, wrapped to +/-180, against the arms' complex mean.

    Both come back with the arm as the first axis.
    """
    stacked = _stack(arms)
    mean = np.mean(stacked, axis=0)
    # Arms that cancel leave a mean of rounding error, not an exact zero, so it is judged
    # against the largest arm.
    if np.any(np.abs(mean) <= 1e-12 * np.max(np.abs(stacked), axis=0)):
        raise ValueError("the arms' mean is zero, so nothing can be referred to it")
    if np.any(stacked == 0):
        raise ValueError("an arm is zero, so its phase is undefined")
    amplitude = 20 * np.log10(np.abs(stacked) / np.abs(mean))
    phase = np.degrees(np.angle(stacked / mean))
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


def figures(arms):
    """The printed figures of two arms (a against b) or of more (each against their mean)."""
    if len(arms) == 2:
        amplitude, phase = imbalance(*arms)
        return {"amp_db": amplitude, "phase_deg": phase, "eff": efficiency(*arms)}

    amplitudes, phases = against_mean(*arms)
    found = {}
    for number, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1):
        found[f"amp_{number}_db"] = float(amplitude)
        found[f"phase_{number}_deg"] = float(phase)
    found["amp_spread_db"] = float(amplitudes.max() - amplitudes.min())
    found["phase_spread_deg"] = float(phases.max() - phases.min())
    found["eff"] = efficiency(*arms)
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bilkora.combine",
                                     description="Imbalance and combining efficiency of two or more arms.")
    parser.add_argument("files", nargs="+", metavar="file",
                        help="Touchstone two-port of each arm, at least two")
    parser.add_argument("--frequency", type=float, required=True, help="frequency in Hz")
    options = parser.parse_args(arguments)
    if len(options.files) < 2:
        parser.error("at least two arms are needed")

    try:
        arms = [read_arm(path, options.frequency) for path in options.files]
        found = figures(arms)
    except ValueError as error:
        print(f"combine: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in found.values()):
        print("combine: a result is not finite", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
