"""Tests of the condensation routine, the two-port figures, the coil search and the nodal matrix."""

import re

import numpy as np
import pytest
import skrf

from bilkora import spice
from bilkora.condense import (Stage, StabilityError, coil_impedance, condense, delta, max_gain, mixed_mode,
                              rollett_k, search_emitter_inductance, stage_two_port, y_to_s)
from bilkora.nodal import nodal_matrix

TOLERANCE = 1e-3
BAND = np.linspace(1e9, 120e9, 120)

R = 5.0
C1 = 10e-15
C2 = 100e-15
GM = 0.1
L = 10e-12


def transistor(frequencies, gm=GM, source=0.0, load=0.0):
    """The test network with its emitter floating, nodes port 1, port 2, internal, emitter.

    source and load are optional conductances from port 1 and port 2 to ground.
    """
    s = 2j * np.pi * np.atleast_1d(frequencies)[:, None, None]
    g = 1 / R
    y = np.array([[g + source, 0, -g, 0],
                  [0, load, gm, -gm],
                  [-g, 0, g, 0],
                  [0, 0, -gm, gm]], dtype=complex) + 0 * s
    capacitance = np.array([[0, 0, 0, 0],
                            [0, C2, -C2, 0],
                            [0, -C2, C1 + C2, -C1],
                            [0, 0, -C1, C1]])
    return y + s * capacitance


def degenerated_network(frequency=100e9):
    """The test network at one frequency, with its ideal 10 pH inductor from the emitter to ground."""
    y = transistor([frequency])[0]
    y[3, 3] += 1 / (2j * np.pi * frequency * L)
    return y


def relative_error(value, reference):
    return np.max(np.abs(np.asarray(value) - reference) / np.abs(reference))


# test network against two references

def test_matches_direct_inversion():
    y = degenerated_network()
    direct = np.linalg.inv(np.linalg.inv(y)[:2, :2])
    assert relative_error(condense(y, [0, 1]), direct) < TOLERANCE


def test_matches_ngspice_sp(tmp_path):
    deck = f"""* test network: S-parameters at 100 GHz
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
rbase p1 x {R}
cbe x e {C1}
cbc x p2 {C2}
gm p2 e x e {GM}
le e 0 {L}
.control
sp lin 1 100e9 100e9
set wr_singlescale
wrdata s.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
"""
    spice.run(deck, tmp_path, "network")
    data = np.loadtxt(tmp_path / "s.txt", ndmin=2)
    assert data.shape == (1, 9)
    assert data[0, 0] == pytest.approx(100e9)
    s = (data[0, 1::2] + 1j * data[0, 2::2]).reshape(2, 2)
    identity = np.eye(2)
    y = (identity - s) @ np.linalg.inv(identity + s) / 50
    assert relative_error(condense(degenerated_network(), [0, 1]), y) < TOLERANCE


def test_thesis_example():
    # Han, Compact Transformer Based Power Combination Techniques for Millimeter-Wave CMOS
    # Power Amplifiers, Section 2.3: the matrix of equation 2.24 and its printed result 2.29.
    s = 2j * np.pi * 100e9
    y = np.array([[s * C1, 0, -s * C1, 0],
                  [-GM, s * C2, GM, -s * C2],
                  [-s * C1 + GM, 0, s * C1 + 1 / (s * L) - GM, -1 / (s * L)],
                  [0, -s * C2, -1 / (s * L), s * C2 + 1 / (s * L) + 1 / R]])
    printed = np.array([[-0.006064 + 0.006830j, 0.002498 + 0.001120j],
                        [-0.124034 - 0.055643j, 0.013198 + 0.097652j]])
    assert np.max(np.abs(condense(y, [0, 1]) - printed)) < 1e-6


# condensation

def test_equals_schur_complement():
    generator = np.random.default_rng(7)
    y = generator.normal(size=(5, 7, 7)) + 1j * generator.normal(size=(5, 7, 7))
    for ports in ([0, 1], [4, 2], [6, 0, 3]):
        internal = [node for node in range(7) if node not in ports]
        schur = (y[:, ports][:, :, ports] - y[:, ports][:, :, internal]
                 @ np.linalg.inv(y[:, internal][:, :, internal]) @ y[:, internal][:, :, ports])
        assert np.allclose(condense(y, ports), schur, rtol=1e-10, atol=0)


def test_stack_and_single_agree():
    frequencies = np.array([10e9, 60e9, 100e9])
    stack = transistor(frequencies)
    stack[:, 3, 3] += 1 / (2j * np.pi * frequencies * L)
    condensed = condense(stack, [0, 1])
    assert condensed.shape == (3, 2, 2)
    assert np.allclose(condensed[2], condense(degenerated_network(100e9), [0, 1]), rtol=1e-12)


def test_port_order_is_kept():
    y = degenerated_network()
    forward = condense(y, [0, 1])
    backward = condense(y, [1, 0])
    assert np.allclose(backward, forward[::-1, ::-1], rtol=1e-12)
    assert abs(forward[1, 0]) > 2 * abs(forward[0, 1])


def test_floating_node_fails():
    y = degenerated_network()
    y[2, :] = 0
    y[:, 2] = 0
    with pytest.raises(ValueError, match="singular"):
        condense(y, [0, 1])


def test_bad_ports_fail():
    y = degenerated_network()
    for ports in ([0, 0], [0, 4], [], [-1, 1]):
        with pytest.raises(ValueError):
            condense(y, ports)


# two-port figures on known two-ports

def two_port(y):
    """A scikit-rf network over the band from a stack of two-port admittances."""
    frequency = skrf.Frequency.from_f(BAND[:len(y)], unit="hz")
    return skrf.Network(frequency=frequency, s=skrf.network.y2s(y, z0=50), z0=50)


def from_s(s, z0=50.0):
    s = np.asarray(s, dtype=complex)
    identity = np.eye(2)
    return (identity - s) @ np.linalg.inv(identity + s) / z0


def test_matched_attenuator():
    # 6 dB matched pad: K = (1 + a^4) / (2 a^2), |delta| = a^2, MAG = a^2
    y = from_s([[0, 0.5], [0.5, 0]])
    assert rollett_k(y) == pytest.approx(2.125, rel=1e-9)
    assert delta(y) == pytest.approx(0.25, rel=1e-9)
    assert max_gain(y) == pytest.approx(0.25, rel=1e-9)


def test_potentially_unstable():
    # K = (1 - 0.25 - 0.25 + 0.0225) / (2 * 0.4), |delta| = |0.25 - 0.4|, MSG = 2 / 0.2
    y = from_s([[0.5, 0.2], [2.0, 0.5]])
    assert rollett_k(y) == pytest.approx(0.653125, rel=1e-9)
    assert delta(y) == pytest.approx(0.15, rel=1e-9)
    assert max_gain(y) == pytest.approx(10.0, rel=1e-9)


def test_k_above_one_with_delta_above_one():
    # K = (1 + 1.44) / (2 * 1.2) passes on its own, but |delta| = 1.2 does not
    y = from_s([[0, 0.6], [2.0, 0]])
    assert rollett_k(y) == pytest.approx(2.44 / 2.4, rel=1e-9)
    assert delta(y) == pytest.approx(1.2, rel=1e-9)


def test_figures_on_a_stack_and_reversed():
    stack = np.array([from_s([[0, 0.5], [0.5, 0]]), from_s([[0.5, 0.2], [2.0, 0.5]])])
    assert np.allclose(rollett_k(stack), [2.125, 0.653125], rtol=1e-9)
    assert np.allclose(delta(stack), [0.25, 0.15], rtol=1e-9)
    assert np.allclose(max_gain(stack), [0.25, 10.0], rtol=1e-9)
    reversed_stack = stack[::-1]
    assert np.allclose(rollett_k(reversed_stack), [0.653125, 2.125], rtol=1e-9)

    # K and delta do not depend on which way round the two-port is
    swapped = stack[:, ::-1, ::-1]
    assert np.allclose(rollett_k(swapped), rollett_k(stack), rtol=1e-12)
    assert np.allclose(delta(swapped), delta(stack), rtol=1e-12)


def test_y_to_s_round_trip():
    s = np.array([[0.3 + 0.1j, 0.05j], [1.5 - 0.7j, -0.2 + 0.4j]])
    assert np.allclose(y_to_s(from_s(s)), s, rtol=1e-12)


def test_figures_agree_with_scikit_rf():
    y = condense(transistor(BAND, source=1 / 50, load=1 / 100), [0, 1])
    network = two_port(y)
    assert np.allclose(rollett_k(y), network.stability, rtol=1e-9)
    assert np.allclose(delta(y), np.abs(np.linalg.det(network.s)), rtol=1e-9)


# mixed mode

def pair(frequencies, common_tail=None, differential_load=200.0):
    """Two copies of the loaded test network (inp, inn, outp, outn, then internal and emitter nodes).

    A resistor across the outputs loads the differential mode alone.
    """
    half = transistor(frequencies, source=1 / 50)
    y = np.zeros((len(half), 8, 8), dtype=complex)
    positive = [0, 2, 4, 6]
    negative = [1, 3, 5, 7]
    for a in range(4):
        for b in range(4):
            y[:, positive[a], positive[b]] = half[:, a, b]
            y[:, negative[a], negative[b]] = half[:, a, b]
    load = 1 / differential_load
    y[:, 2, 2] += load
    y[:, 3, 3] += load
    y[:, 2, 3] -= load
    y[:, 3, 2] -= load
    if common_tail is not None:
        y[:, 6, 6] += 1 / common_tail
        y[:, 7, 7] += 1 / common_tail
        y[:, 6, 7] -= 1 / common_tail
        y[:, 7, 6] -= 1 / common_tail
    return y


def test_mixed_mode_of_a_pair():
    frequencies = np.array([20e9, 60e9])
    four_port = condense(pair(frequencies), [0, 1, 2, 3])
    differential, common = mixed_mode(four_port)

    # differential: half circuit with a 100 ohm load; common: unloaded half circuit
    loaded = condense(transistor(frequencies, source=1 / 50, load=1 / 100), [0, 1])
    unloaded = condense(transistor(frequencies, source=1 / 50), [0, 1])
    assert np.allclose(differential, loaded / 2, rtol=1e-9)
    assert np.allclose(common, 2 * unloaded, rtol=1e-9)


def test_mixed_mode_output_swap_flips_transfer():
    four_port = condense(pair(np.array([60e9])), [0, 1, 2, 3])
    differential, _ = mixed_mode(four_port)
    swapped, _ = mixed_mode(four_port[:, [0, 1, 3, 2]][:, :, [0, 1, 3, 2]])
    assert np.allclose(swapped[:, 1, 0], -differential[:, 1, 0], rtol=1e-12)
    assert np.allclose(swapped[:, 0, 0], differential[:, 0, 0], rtol=1e-12)


# emitter inductance search

CANDIDATES = [0, 10e-12, 20e-12, 25e-12, 30e-12, 40e-12, 60e-12]


def loaded_stage(gm=GM):
    return Stage(BAND, transistor(BAND, gm=gm, source=1 / 50, load=1 / 100), (0, 1), (3,))


def bare_stage():
    return Stage(BAND, transistor(BAND), (0, 1), (3,))


def reference_stability(stage, inductance):
    """K and |delta| of the stage with its coil, by full inversion and scikit-rf."""
    y = np.array(stage.y)
    y[:, 3, 3] += 1 / coil_impedance(inductance, stage.frequencies)
    network = two_port(np.linalg.inv(np.linalg.inv(y)[:, :2, :2]))
    return network.stability, np.abs(np.linalg.det(network.s))


def test_search_known_answer():
    stage = loaded_stage()
    stable = []
    for inductance in CANDIDATES[1:]:
        k, d = reference_stability(stage, inductance)
        stable.append(bool(np.all(k > 1) and np.all(d < 1)))
    assert stable == [False, False, False, True, True, True]

    choice = search_emitter_inductance({("ss_hot", "differential"): stage}, CANDIDATES)
    assert choice.inductance == pytest.approx(30e-12)

    # gain at 60 GHz, from S-parameters by scikit-rf
    index = int(np.argmin(np.abs(BAND - 60e9)))
    grounded = np.linalg.inv(np.linalg.inv(stage.y[:, :3, :3])[:, :2, :2])
    s = skrf.network.y2s(grounded, z0=50)[index]
    assert choice.reference_gain_db == pytest.approx(10 * np.log10(abs(s[1, 0] / s[0, 1])), abs=1e-6)
    k, _ = reference_stability(stage, 30e-12)
    y = stage_two_port(stage, "differential", 30e-12)[index]
    mag = abs(y[1, 0] / y[0, 1]) * (k[index] - np.sqrt(k[index] ** 2 - 1))
    assert choice.gain_db == pytest.approx(10 * np.log10(mag), abs=1e-6)
    assert choice.gain_loss_db == pytest.approx(choice.reference_gain_db - choice.gain_db)
    assert choice.gain_loss_db > 0


def test_search_takes_the_harder_corner_in_either_order():
    # gm of 0.15 S needs 40 pH where 0.1 S needs 30 pH
    easy = ("ss_hot", "differential"), loaded_stage()
    hard = ("ff_cold", "differential"), loaded_stage(gm=0.15)
    for stages in (dict([easy, hard]), dict([hard, easy])):
        choice = search_emitter_inductance(stages, CANDIDATES[::-1])
        assert choice.inductance == pytest.approx(40e-12)
        assert choice.worst_corner == "ff_cold"
        single = search_emitter_inductance(dict([easy]), CANDIDATES)
        assert choice.reference_gain_db == pytest.approx(single.reference_gain_db)


def test_search_without_solution_names_the_worst():
    with pytest.raises(StabilityError) as failure:
        search_emitter_inductance({("ss_hot", "differential"): bare_stage()}, CANDIDATES + [100e-12, 200e-12])
    message = str(failure.value)
    assert "ss_hot" in message and "differential" in message
    assert re.search(r"\b1 GHz", message)
    assert "0 to 200 pH" in message


@pytest.mark.parametrize("bad, good", [("ff_cold", "ss_hot"), ("ss_hot", "ff_cold")])
def test_search_names_the_failing_corner_in_either_order(bad, good):
    for first_bad in (True, False):
        entries = [((bad, "differential"), bare_stage()), ((good, "differential"), loaded_stage())]
        stages = dict(entries if first_bad else entries[::-1])
        with pytest.raises(StabilityError, match=f"at {bad}, differential"):
            search_emitter_inductance(stages, CANDIDATES)


def test_search_on_a_pair_checks_both_modes():
    stage = Stage(BAND, pair(BAND), (0, 1, 2, 3), (6, 7))
    differential_only = search_emitter_inductance({("ss_hot", "differential"): stage}, CANDIDATES)
    assert differential_only.inductance == pytest.approx(30e-12)

    # the outputs are loaded only differentially, so the common mode cannot be held
    stages = {("ss_hot", "differential"): stage, ("ss_hot", "common"): stage}
    with pytest.raises(StabilityError, match="ss_hot, common"):
        search_emitter_inductance(stages, CANDIDATES)


def test_search_refuses_a_short_band():
    stage = loaded_stage()
    short = Stage(BAND[10:], stage.y[10:], stage.ports, stage.emitters)
    with pytest.raises(ValueError, match="short of"):
        search_emitter_inductance({("ss_hot", "differential"): short}, CANDIDATES)


def test_search_needs_the_cost_corner():
    with pytest.raises(ValueError, match="cost corner"):
        search_emitter_inductance({("tt", "differential"): loaded_stage()}, CANDIDATES)


# nodal matrix from ngspice

def test_nodal_matrix_of_a_passive_network(tmp_path):
    body = """r1 a 0 100
c1 a b 1p
r2 b 0 50
l1 b c 1n
r3 c 0 20
"""
    for frequencies in ([1e9, 2e9], [1e9, 2e9, 3e9, 4e9], [1e9, 3e9, 10e9]):
        frequencies = np.array(frequencies)
        y = nodal_matrix(body, ["a", "b", "c"], frequencies, corner=None, folder=tmp_path)
        s = 2j * np.pi * frequencies
        expected = np.zeros((len(frequencies), 3, 3), dtype=complex)
        expected[:, 0, 0] = 1 / 100 + s * 1e-12
        expected[:, 0, 1] = expected[:, 1, 0] = -s * 1e-12
        expected[:, 1, 1] = s * 1e-12 + 1 / 50 + 1 / (s * 1e-9)
        expected[:, 1, 2] = expected[:, 2, 1] = -1 / (s * 1e-9)
        expected[:, 2, 2] = 1 / (s * 1e-9) + 1 / 20
        assert np.allclose(y, expected, rtol=1e-6, atol=1e-9)

        # leaving node b out floats it
        outer = nodal_matrix(body, ["a", "c"], frequencies, corner=None, folder=tmp_path)
        assert np.allclose(outer, condense(expected, [0, 2]), rtol=1e-6, atol=1e-9)


def test_nodal_matrix_of_the_test_network(tmp_path):
    body = f"""rbase p1 x {R}
cbe x e {C1}
cbc x p2 {C2}
gm p2 e x e {GM}
le e 0 {L}
"""
    y = nodal_matrix(body, ["p1", "p2", "x", "e"], [100e9], corner=None, folder=tmp_path)
    assert np.allclose(y[0], degenerated_network(), rtol=1e-6, atol=1e-9)


def test_nodal_matrix_refuses_ground():
    with pytest.raises(ValueError):
        nodal_matrix("r1 a 0 1", ["a", "0"], [1e9], corner=None)
