"""The compiled envelope model in ngspice against its own equations."""

import math

import numpy as np
import pytest

from bilkora import envelope, spice

CARD = {"G": 5.0, "vsat": 1.6, "p": 1.0, "i0": 0.07, "i1": 0.02, "tau": 2e-9, "delay": 0.5e-9}


def run_model(tmp_path, lines, control, vlogic=1.2, card=CARD):
    if not envelope.OSDI.is_file():
        pytest.fail(f"{envelope.OSDI} is missing; run make model")
    deck = "envelope model test\n" + envelope.model_card("pa", card, vlogic) + lines + f"\n.control\n{control}\n.endc\n.end\n"
    return spice.values(spice.run(deck, tmp_path, "model", osdi=[envelope.OSDI]))


def drive(amplitude, enable):
    return (f"vs s 0 dc {2 * amplitude}\nrs s in 50\nrl out 0 50\nvcc vcc 0 dc 1.2\nven en 0 dc {enable}\n"
            "npa in out vcc en pa\n")


READ = "op\nlet vin = v(in)\nlet vout = v(out)\nlet drawn = -i(vcc)\nprint vin vout drawn"


@pytest.mark.parametrize("vlogic", [1.08, 1.32])
def test_gain_at_every_logic_level(tmp_path, vlogic):
    found = run_model(tmp_path, drive(1e-3, vlogic), READ, vlogic)
    assert found["vin"] == pytest.approx(1e-3, rel=1e-6)
    assert 20 * math.log10(found["vout"] / found["vin"]) == pytest.approx(20 * math.log10(5.0), abs=1e-4)
    assert found["drawn"] == pytest.approx(0.07, rel=1e-4)


def test_compression_point_and_supply(tmp_path):
    # G vin equal to vsat with p = 1 gives vsat / sqrt(2), and i0 + i1 / 2
    found = run_model(tmp_path, drive(1.6 / 5.0, 1.2), READ)
    assert found["vout"] == pytest.approx(1.6 / math.sqrt(2), rel=1e-5)
    assert found["drawn"] == pytest.approx(0.07 + 0.02 / 2, rel=1e-5)


def test_asleep_with_en_low(tmp_path):
    found = run_model(tmp_path, drive(0.1, 0.0), READ)
    assert abs(found["vout"]) < 1e-6
    assert abs(found["drawn"]) < 1e-9


def test_wake_up_follows_the_two_lags(tmp_path):
    lines = drive(1e-3, 0).replace("ven en 0 dc 0", "ven en 0 pwl(0 0 5n 0 5.05n 1.2)")
    control = ("tran 5p 30n\n"
               "meas tran early find i(vcc) at=6.025n\n"
               "meas tran middle find i(vcc) at=9.025n\n"
               "meas tran late find i(vcc) at=29n")
    found = run_model(tmp_path, lines, control)
    for name, after in (("early", 1e-9), ("middle", 4e-9), ("late", 24e-9)):
        expected = envelope.lag(after, 2e-9, 0.5e-9)
        assert -found[name] / 0.07 == pytest.approx(expected, abs=0.01), name
