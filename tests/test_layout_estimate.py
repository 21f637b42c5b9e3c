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


def test_strip_resistance_parallel_metals():
    # 10 squares of Metal1 alone, then Metal2 and Metal3 in parallel
    assert estimate.strip_resistance(20, 2, ["Metal1"]) == pytest.approx(1.35)
    assert estimate.strip_resistance(20, 2, ["Metal2", "Metal3"]) == pytest.approx(0.515)
    assert estimate.strip_resistance(20, 2, ["TopMetal2"]) < estimate.strip_resistance(20, 2, ["TopMetal1"])


@pytest.mark.parametrize("length, width, thickness", [(0, 2, 1), (10, -2, 1), (10, 2, 0)])
def test_strip_inductance_refuses_bad_geometry(length, width, thickness):
    with pytest.raises(ValueError):
        estimate.strip_inductance_ph(length, width, thickness)


def test_strip_resistance_refuses_unknown_metal_and_no_metal():
    with pytest.raises(KeyError):
        estimate.strip_resistance(10, 2, ["Metal9"])
    with pytest.raises(ValueError):
        estimate.strip_resistance(10, 2, [])


def test_parts_follow_the_floor_plan():
    rows = {name: (length, width, count) for name, _, length, width, count in estimate.parts()}
    top = rows["emitter straps, group 1 to bus"][0]
    bottom = rows["emitter straps, group 3 to bus"][0]
    assert top - bottom == pytest.approx(2 * estimate.pu.ROW_PITCH)
    assert rows["collector strips, group 3 to band"][0] > rows["collector strips, group 1 to band"][0]
    assert all(width > 0 for _, width, _ in rows.values())
