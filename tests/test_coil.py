"""The coil subcircuit in ngspice against its Q, inductance and skin-effect ladder."""

import re

import numpy as np
import pytest

from bilkora import spice
from bilkora.condense import coil_impedance
from bilkora.nodal import nodal_matrix

COIL = spice.ROOT / "netlist" / "coil.spice"
FREQUENCIES = np.array([1e9, 60e9, 120e9])
INDUCTANCES = (50e-12, 100e-12, 200e-12)


def ladder(inductance, frequency):
    """Resistance and reactance of the ladder, written out from its element values."""
    omega = 2 * np.pi * frequency
    design = 2 * np.pi * 60e9
    loss = design * inductance / 12
    r0 = loss / 4
    r1 = (loss - r0) / 0.9
    l1 = r1 / (2 * np.pi * 20e9)
    lmain = inductance - 0.3 * r1 / design
    x = omega * l1 / r1
    resistance = r0 + r1 * x ** 2 / (1 + x ** 2)
    reactance = omega * lmain + r1 * x / (1 + x ** 2)
    return resistance, reactance


@pytest.fixture(scope="module", params=INDUCTANCES, ids=lambda value: f"{value * 1e12:g}p")
def simulated(request, tmp_path_factory):
    inductance = request.param
    folder = tmp_path_factory.mktemp("coil")
    body = f".include {COIL}\nxcoil a 0 coil l={inductance:g}\n"
    impedance = 1 / nodal_matrix(body, ["a"], FREQUENCIES, corner=None, folder=folder)[:, 0, 0]

    deck = f"* coil: DC resistance\n{body}idc 0 a dc 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    log = spice.run(deck, folder, "dc")
    found = [float(text) for text in re.findall(r"v\(a\)\s*=\s*([-+0-9.eE]+)", log)]
    assert len(found) == 1, "no DC voltage in the log"
    return inductance, impedance, found[0]


def test_q_at_60ghz(simulated):
    _, impedance, _ = simulated
    assert impedance[1].imag / impedance[1].real == pytest.approx(12, rel=0.01)


def test_inductance_at_60ghz(simulated):
    inductance, impedance, _ = simulated
    assert impedance[1].imag / (2 * np.pi * 60e9) == pytest.approx(inductance, rel=0.01)


def test_dc_resistance_is_a_quarter_of_the_loss(simulated):
    _, impedance, dc = simulated
    assert dc == pytest.approx(impedance[1].real / 4, rel=0.05)


def test_q_off_the_design_frequency(simulated):
    inductance, impedance, _ = simulated
    for index in (0, 2):
        resistance, reactance = ladder(inductance, FREQUENCIES[index])
        assert impedance[index].imag / impedance[index].real == pytest.approx(reactance / resistance, rel=0.02)

    q = impedance.imag / impedance.real
    assert q[0] < q[1] < q[2]


def test_model_matches_ngspice(simulated):
    inductance, impedance, _ = simulated
    model = coil_impedance(inductance, FREQUENCIES)
    assert np.allclose(model.real, impedance.real, rtol=0.005, atol=0)
    assert np.allclose(model.imag, impedance.imag, rtol=0.005, atol=0)


def test_model_of_no_coil_is_a_short():
    assert coil_impedance(0.0, FREQUENCIES) == pytest.approx(np.zeros(3))
