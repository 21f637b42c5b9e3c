"""Nodal admittance of a circuit at its ngspice operating point."""

import tempfile
from pathlib import Path

import numpy as np

from bilkora import spice


def _sweeps(frequencies):
    """ngspice ac commands covering the frequencies in order."""
    steps = np.diff(frequencies)

    # ngspice 45 gives one point, not two, for "ac lin 2"
    if len(frequencies) > 2 and np.allclose(steps, steps[0], rtol=1e-9, atol=0):
        return [f"ac lin {len(frequencies)} {frequencies[0]:.12g} {frequencies[-1]:.12g}"]
    return [f"ac lin 1 {value:.12g} {value:.12g}" for value in frequencies]


def nodal_matrix(body, nodes, frequencies, corner="tt", folder=None, name="nodal"):
    """Admittance matrix (F x N x N) of the listed nodes, every other node floating.

    A 1 A AC current (DC 0, so the bias stays put) is injected at each node in turn and every
    listed node voltage is read, which gives Z; its inverse is Y. body holds the circuit's lines,
    with every other AC source at zero. A node that needs a DC path for its bias must get it
    through an element that is open at the analysis frequencies (a 1 H feed, for example).
    corner None loads no kit models.
    """
    nodes = [str(node) for node in nodes]
    if not nodes or len(set(node.lower() for node in nodes)) != len(nodes):
        raise ValueError(f"nodes {nodes} must be given and distinct")
    if any(node == "0" or node.lower() == "gnd" for node in nodes):
        raise ValueError("ground cannot be a node of the matrix")
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.ndim != 1 or not np.all(frequencies > 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and increasing")

    sources = [f"inodal{index} 0 {node} dc 0 ac 0" for index, node in enumerate(nodes)]
    probes = " ".join(f"v({node})" for node in nodes)
    control = ["set wr_singlescale", "set appendwrite"]
    for index in range(len(nodes)):
        if index:
            control.append(f"alter @inodal{index - 1}[acmag] = 0")
        control.append(f"alter @inodal{index}[acmag] = 1")
        for sweep in _sweeps(frequencies):
            control += [sweep, f"wrdata {name}_{index}.txt {probes}"]

    header = spice.header(corner) if corner is not None else ""
    deck = "\n".join([f"* {name}: nodal admittance", header, body.strip(), *sources,
                      ".control", *control, ".endc", ".end", ""])

    with tempfile.TemporaryDirectory(prefix="nodal-") as scratch:
        where = Path(folder) if folder is not None else Path(scratch)
        where.mkdir(parents=True, exist_ok=True)
        for index in range(len(nodes)):
            (where / f"{name}_{index}.txt").unlink(missing_ok=True)
        spice.run(deck, where, name)

        z = np.empty((len(frequencies), len(nodes), len(nodes)), dtype=complex)
        for index in range(len(nodes)):
            data = np.loadtxt(where / f"{name}_{index}.txt", ndmin=2)
            if data.shape != (len(frequencies), 1 + 2 * len(nodes)):
                raise spice.SimulationError(f"{name}_{index}.txt holds {data.shape}, expected "
                                            f"{len(frequencies)} rows of {1 + 2 * len(nodes)} columns")
            if not np.allclose(data[:, 0], frequencies, rtol=1e-9, atol=0):
                raise spice.SimulationError(f"{name}_{index}.txt is not at the frequencies asked for")
            z[:, :, index] = data[:, 1::2] + 1j * data[:, 2::2]

    if not np.all(np.isfinite(z)):
        raise spice.SimulationError("the node voltages are not all finite")
    return np.linalg.inv(z)
