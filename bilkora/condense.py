"""Two-port condensation of a stage's nodal admittance, and the choice of its emitter coil."""

from dataclasses import dataclass

import numpy as np

Z0 = 50.0
BAND = (1e9, 120e9)

# mixed-mode voltages: vp = vc + vd/2, vn = vc - vd/2 on each side
MIXED = np.array([[0.5, 0.0, 1.0, 0.0],
                  [-0.5, 0.0, 1.0, 0.0],
                  [0.0, 0.5, 0.0, 1.0],
                  [0.0, -0.5, 0.0, 1.0]])


class StabilityError(RuntimeError):
    pass


def _stack(y, size=None):
    matrices = np.asarray(y, dtype=complex)
    single = matrices.ndim == 2
    if single:
        matrices = matrices[np.newaxis]
    if matrices.ndim != 3 or matrices.shape[1] != matrices.shape[2]:
        raise ValueError(f"expected an N x N matrix or an F x N x N stack, got shape {np.shape(y)}")
    if size is not None and matrices.shape[1] != size:
        raise ValueError(f"expected {size} x {size} matrices, got {matrices.shape[1]} x {matrices.shape[2]}")
    return matrices, single


def _unstack(values, single):
    return values[0] if single else values


def condense(y, ports):
    """Admittance matrix seen at the kept nodes, with every other node floating.

    Each entry is det(A_ij) / det(Y_internal), where A_ij is the internal block bordered by
    row i and column j of the full matrix (Han, Compact Transformer Based Power Combination
    Techniques for Millimeter-Wave CMOS Power Amplifiers, Section 2.3, equation 2.23).
    y is N x N or F x N x N; the result is P x P or F x P x P in the order of ports.
    """
    matrices, single = _stack(y)
    size = matrices.shape[1]
    kept = [int(node) for node in ports]
    if not kept or len(set(kept)) != len(kept) or min(kept) < 0 or max(kept) >= size:
        raise ValueError(f"ports {list(ports)} are not distinct nodes of a {size}-node matrix")
    internal = [node for node in range(size) if node not in kept]
    if not internal:
        return _unstack(matrices[:, kept][:, :, kept], single)

    inner = matrices[:, internal][:, :, internal]
    inner_sign, inner_log = np.linalg.slogdet(inner)
    singular = ~np.isfinite(inner_log)
    if singular.any():
        raise ValueError(f"the internal block is singular at point {int(np.flatnonzero(singular)[0])}, "
                         "so some internal node has no admittance to the rest")

    # Determinants are taken as sign and logarithm, since a large stage's
    # determinants overflow or underflow long before their ratio does.
    points = len(matrices)
    result = np.empty((points, len(kept), len(kept)), dtype=complex)
    bordered = np.empty((points, len(internal) + 1, len(internal) + 1), dtype=complex)
    bordered[:, 1:, 1:] = inner
    for i, row in enumerate(kept):
        for j, column in enumerate(kept):
            bordered[:, 0, 0] = matrices[:, row, column]
            bordered[:, 0, 1:] = matrices[:, row, internal]
            bordered[:, 1:, 0] = matrices[:, internal, column]
            sign, log = np.linalg.slogdet(bordered)
            result[:, i, j] = sign / inner_sign * np.exp(log - inner_log)
    return _unstack(result, single)


def y_to_s(y, z0=Z0):
    """S-parameters of an admittance matrix, every port referred to z0."""
    matrices, single = _stack(y)
    identity = np.eye(matrices.shape[1])
    s = np.linalg.solve(identity + z0 * matrices, identity - z0 * matrices)
    return _unstack(s, single)


def rollett_k(y2):
    matrices, single = _stack(y2, 2)
    product = matrices[:, 0, 1] * matrices[:, 1, 0]
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (2 * matrices[:, 0, 0].real * matrices[:, 1, 1].real - product.real) / np.abs(product)
    return _unstack(k, single)


def delta(y2, z0=Z0):
    """|det S| of a two-port."""
    matrices, single = _stack(y2, 2)
    return _unstack(np.abs(np.linalg.det(y_to_s(matrices, z0))), single)


def max_gain(y2):
    """Maximum available gain where K >= 1, maximum stable gain elsewhere, as a power ratio."""
    matrices, single = _stack(y2, 2)
    k = np.atleast_1d(rollett_k(matrices))
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.abs(matrices[:, 1, 0]) / np.abs(matrices[:, 0, 1])
        gain = np.where(k >= 1, ratio * (k - np.sqrt(np.maximum(k * k - 1, 0))), ratio)
    return _unstack(gain, single)


def mixed_mode(y4):
    """Differential and common-mode two-ports (Ydd, Ycc) of a four-port ordered inp, inn, outp, outn.

    Differential voltage is vp - vn and differential current (ip - in) / 2; common voltage is
    (vp + vn) / 2 and common current ip + in.
    """
    matrices, single = _stack(y4, 4)
    mixed = MIXED.T @ matrices @ MIXED
    return _unstack(mixed[:, :2, :2], single), _unstack(mixed[:, 2:, 2:], single)


def coil_impedance(inductance, frequency):
    """Impedance of the coil subcircuit: Q of 12 at 60 GHz, skin-effect ladder with its corner at 20 GHz."""
    inductance = np.asarray(inductance, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    design = 2 * np.pi * 60e9
    loss = design * inductance / 12
    dc = loss / 4
    skin = (loss - dc) / 0.9
    main = inductance - 0.3 * skin / design
    ratio = 1j * frequency / 20e9
    return 2j * np.pi * frequency * main + dc + skin * ratio / (1 + ratio)


@dataclass
class Stage:
    """A stage's nodal admittance over frequency, its emitter nodes floating (not yet grounded)."""

    frequencies: np.ndarray
    y: np.ndarray
    ports: tuple
    emitters: tuple


@dataclass
class Choice:
    inductance: float
    gain_db: float
    reference_gain_db: float
    gain_loss_db: float
    worst_corner: str
    worst_mode: str
    worst_frequency: float
    worst_k: float
    worst_delta: float


def stage_two_port(stage, mode, inductance, coil=coil_impedance):
    """The stage's two-port with a coil of the given inductance from each emitter to ground.

    A stage with four ports (inp, inn, outp, outn) gives its differential or common-mode
    two-port, as mode asks. Zero inductance grounds the emitters.
    """
    frequencies = np.atleast_1d(np.asarray(stage.frequencies, dtype=float))
    y, _ = _stack(stage.y)
    if len(y) != len(frequencies):
        raise ValueError(f"{len(y)} matrices for {len(frequencies)} frequencies")
    ports = [int(node) for node in stage.ports]
    emitters = [int(node) for node in stage.emitters]
    if len(ports) not in (2, 4):
        raise ValueError(f"a stage has 2 or 4 ports, not {len(ports)}")
    if not emitters or set(ports) & set(emitters):
        raise ValueError(f"emitters {emitters} must be given and must not be ports {ports}")

    if inductance == 0:
        keep = [node for node in range(y.shape[1]) if node not in emitters]
        y = y[:, keep][:, :, keep]
        ports = [keep.index(node) for node in ports]
    else:
        y = y.copy()
        admittance = 1 / coil(inductance, frequencies)
        for node in emitters:
            y[:, node, node] += admittance

    condensed = condense(y, ports)
    if len(ports) == 2:
        return condensed
    differential, common = mixed_mode(condensed)
    if mode == "differential":
        return differential
    if mode == "common":
        return common
    raise ValueError(f"a four-port stage needs mode 'differential' or 'common', not {mode!r}")


def _worst(stages, inductance, coil):
    """Least stability margin over every corner, mode and frequency, and where it falls."""
    worst = None
    for (corner, mode) in sorted(stages):
        stage = stages[(corner, mode)]
        y2 = stage_two_port(stage, mode, inductance, coil)
        k = np.atleast_1d(rollett_k(y2))
        d = np.atleast_1d(delta(y2))

        # NaN (a two-port with no path through it) counts as unstable
        margin = np.nan_to_num(np.minimum(k - 1, 1 - d), nan=-np.inf, posinf=np.inf)
        index = int(np.argmin(margin))
        frequency = float(np.atleast_1d(stage.frequencies)[index])
        if worst is None or margin[index] < worst[0]:
            worst = (float(margin[index]), corner, mode, frequency, float(k[index]), float(d[index]))
    return worst


def _gain_db(stage, mode, inductance, frequency, coil):
    frequencies = np.atleast_1d(np.asarray(stage.frequencies, dtype=float))
    index = int(np.argmin(np.abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > 0.005 * frequency:
        raise ValueError(f"the stage has no point within 0.5% of {frequency / 1e9:g} GHz")
    y2 = stage_two_port(stage, mode, inductance, coil)
    return float(10 * np.log10(np.atleast_1d(max_gain(y2))[index]))


def search_emitter_inductance(stages, inductances, cost_corner="ss_hot", cost_mode="differential",
                              cost_frequency=60e9, coil=coil_impedance, band=BAND):
    """Least emitter inductance that holds K > 1 and |delta| < 1 at every frequency, corner and mode.

    stages maps (corner, mode) to a Stage. The cost is the MAG (or MSG) lost at cost_frequency
    at the cost corner and mode, against grounded emitters. Raises StabilityError, naming the
    worst corner, mode and frequency of the best candidate, when no candidate works.
    """
    candidates = sorted({float(value) for value in inductances})
    if not candidates or candidates[0] < 0:
        raise ValueError("the candidate inductances must be given and must not be negative")
    if (cost_corner, cost_mode) not in stages:
        raise ValueError(f"no stage for the cost corner {cost_corner} in mode {cost_mode}")
    for (corner, mode), stage in stages.items():
        frequencies = np.atleast_1d(stage.frequencies)
        if frequencies.min() > band[0] * (1 + 1e-9) or frequencies.max() < band[1] * (1 - 1e-9):
            raise ValueError(f"{corner}, {mode} covers {frequencies.min() / 1e9:g} to "
                             f"{frequencies.max() / 1e9:g} GHz, short of {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")

    best = None
    for inductance in candidates:
        worst = _worst(stages, inductance, coil)
        if worst[0] > 0:
            break
        if best is None or worst[0] > best[1][0]:
            best = (inductance, worst)
    else:
        inductance, (_, corner, mode, frequency, k, d) = best
        raise StabilityError(
            f"no emitter inductance from {candidates[0] * 1e12:g} to {candidates[-1] * 1e12:g} pH holds "
            f"K above 1 and |delta| below 1; the best, {inductance * 1e12:g} pH, has K {k:.3f} and "
            f"|delta| {d:.3f} at {corner}, {mode}, {frequency / 1e9:g} GHz")

    cost = stages[(cost_corner, cost_mode)]
    reference = _gain_db(cost, cost_mode, 0.0, cost_frequency, coil)
    gain = _gain_db(cost, cost_mode, inductance, cost_frequency, coil)
    _, corner, mode, frequency, k, d = worst
    return Choice(inductance, gain, reference, reference - gain, corner, mode, frequency, k, d)
