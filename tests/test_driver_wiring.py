import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import driver  # noqa: E402
import estimate  # noqa: E402


def test_rows_are_positive_and_on_known_metals():
    for name, layers, length, width in driver.wiring():
        assert length > 0 and width > 0, name
        assert all(layer in estimate.METALS for layer in layers), name


def test_rows_follow_the_floor_plan():
    rows = {name: (length, width) for name, _, length, width in driver.wiring()}
    assert rows["collector band, a device to outp"][0] == pytest.approx(driver.PITCH / 2)
    assert rows["base feed, trunk to the middle"][0] == pytest.approx(driver.MIDDLE - driver.PLANE_RIGHT)
    bus = rows["emitter bus, landing to ep"]
    assert bus[1] == pytest.approx(driver.PITCH + driver.SPAN + 2 * driver.BUS_EDGE)


def test_arms_keep_clear_of_the_collector_band():
    # closer than 10 um the extraction couples inp to outp
    assert driver.COLLECTOR_PAD[0] - driver.ARM[1] >= 10.0
    assert driver.COLLECTOR_PAD[0] - driver.TRUNK[1] >= 10.0


def test_groups_mirror_about_the_middle_of_the_side():
    group = driver.Group(None, True)
    assert group.x(driver.FIRST_CENTRE) == pytest.approx(2 * driver.MIDDLE - driver.FIRST_CENTRE)
    assert group.span(driver.CAP_LEFT, driver.CAP_RIGHT) == pytest.approx(
        [2 * driver.MIDDLE - driver.CAP_RIGHT, 2 * driver.MIDDLE - driver.CAP_LEFT])


def test_cut_arrays_land_on_the_grid():
    low, high = driver.snapped(17.3, 31.32, 0.19, 0.49, 0.06)
    start = low + 0.06 + 1e-4
    assert start / driver.GRID == pytest.approx(round(start / driver.GRID), abs=1e-6)
    assert low >= 17.3 - driver.GRID and high <= 31.32 + driver.GRID
