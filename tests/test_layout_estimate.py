import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import estimate  # noqa: E402


def test_strip_inductance_known_value():
    # 1 mm long, w + t = 10 um: 0.2 * (ln 200 + 0.5 + 0.01/3) nH
    expected = 1000 * 0.2 * (math.log(200) + 0.5 + 0.01 / 3)
    assert estimate.strip_inductance_ph(1000, 8, 2) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1160.3, abs=0.1)


def test_strip_inductance_falls_with_width_and_grows_with_length():
    narrow = estimate.strip_inductance_ph(50, 2, 1)
    wide = estimate.strip_inductance_ph(50, 20, 1)
    assert narrow > wide
    assert estimate.strip_inductance_ph(100, 2, 1) > 2 * narrow
    assert estimate.strip_inductance_ph(50, 1, 2) == pytest.approx(estimate.strip_inductance_ph(50, 2, 1))


def test_collinear_mutual_known_value():
    # two 22 um filaments end to end: 0.1 pH/um * 44 um * ln 2
    assert estimate.collinear_mutual_ph(22, 22) == pytest.approx(4.4 * math.log(2), rel=1e-9)
    assert estimate.collinear_mutual_ph(22, 22) == pytest.approx(3.05, abs=0.01)
    assert estimate.collinear_mutual_ph(10, 30) == pytest.approx(estimate.collinear_mutual_ph(30, 10))


def test_strip_resistance_parallel_metals():
    # 10 squares of Metal1 alone, then Metal2 and Metal3 in parallel
    assert estimate.strip_resistance(20, 2, ["Metal1"]) == pytest.approx(1.35)
    assert estimate.strip_resistance(20, 2, ["Metal2", "Metal3"]) == pytest.approx(0.515)
    assert estimate.strip_resistance(20, 2, ["TopMetal2"]) < estimate.strip_resistance(20, 2, ["TopMetal1"])


@pytest.mark.parametrize("length, width, thickness", [(0, 2, 1), (10, -2, 1), (10, 2, 0)])
def test_strip_inductance_refuses_bad_geometry(length, width, thickness):
    with pytest.raises(ValueError):
        estimate.strip_inductance_ph(length, width, thickness)


def test_mutual_and_resistance_refuse_bad_input():
    with pytest.raises(ValueError):
        estimate.collinear_mutual_ph(0, 22)
    with pytest.raises(KeyError):
        estimate.strip_resistance(10, 2, ["Metal9"])
    with pytest.raises(ValueError):
        estimate.strip_resistance(10, 2, [])


def test_folding_of_three_groups():
    # 9 pH arms alone: 2 * 9 / 9; a common 4 pH adds in full, a 6 pH branch a third of it
    assert estimate.folded(9.0, 0.9) == pytest.approx((2.0, 0.2))
    assert estimate.folded(9.0, 0.9, common_ph=4.0, branch_ph=6.0)[0] == pytest.approx(8.0)
    # outer arms with opposite currents: coupling lowers the folded value
    assert estimate.folded(9.0, 0.9, mutual_ph=4.5)[0] == pytest.approx(1.0)


def test_parts_follow_the_floor_plan():
    rows = {name: (length, width) for name, _, length, width in estimate.parts()}
    pitch = estimate.pu.PITCH
    assert rows["emitter bus, middle device to an outer one"][0] == pytest.approx(pitch)
    assert rows["collector band, middle device to an outer one"][0] == pytest.approx(pitch)
    assert rows["base feed, inp to the middle group"][0] == pytest.approx(estimate.pu.centre_x(1) - 1.0)
    assert all(length > 0 and width > 0 for length, width in rows.values())


def test_lumped_values_of_the_drawn_unit():
    folded = estimate.lumped(estimate.table(estimate.parts()))
    emitter, collector, feed = folded["emit"], folded["bus"], folded["feed"]
    assert 0.5 < emitter[0] < 5.0 and 0.005 < emitter[1] < 0.1
    assert 0.5 < collector[0] < 5.0
    assert feed[0] > emitter[0] and feed[0] > collector[0]
