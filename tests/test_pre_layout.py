"""The pre-driver's drawn sizes against netlist/pre.spice, and its wiring rows."""

import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import estimate  # noqa: E402
import pre  # noqa: E402


def instances():
    text = open(os.path.join(ROOT, "netlist", "pre.spice")).read()
    rows = {}
    for line in text.splitlines():
        if line.startswith("x"):
            name, *rest = line.split()
            rows[name] = dict(re.findall(r"(\w+)=([\w.+-]+)", " ".join(rest)))
    return rows


def metres(value):
    return float(value) * 1e6


def test_sizes_match_the_netlist():
    rows = instances()
    for side in "pn":
        assert int(rows[f"xq{side}"]["Nx"]) == pre.EMITTERS
        assert metres(rows[f"xrb{side}"]["w"]) == pytest.approx(pre.BALLAST_W)
        assert metres(rows[f"xrb{side}"]["l"]) == pytest.approx(pre.BALLAST_L)
        assert metres(rows[f"xcb{side}"]["w"]) == pytest.approx(pre.BYPASS)
        assert metres(rows[f"xcb{side}"]["l"]) == pytest.approx(pre.BYPASS)
    assert metres(rows["xrsh"]["w"]) == pytest.approx(pre.SHUNT_W)
    assert metres(rows["xrsh"]["l"]) == pytest.approx(pre.SHUNT_L)


def test_no_wire_estimates_left_in_the_netlist():
    text = open(os.path.join(ROOT, "netlist", "pre.spice")).read()
    assert not re.search(r"^cw", text, re.MULTILINE)


def test_wiring_rows_are_drawn_strips():
    rows = pre.wiring()
    assert rows
    for name, layers, length, width in rows:
        assert length > 0 and width > 0, name
        assert all(layer in estimate.METALS for layer in layers), name
    table = estimate.table(rows)
    assert all(inductance > 0 and resistance > 0 for *_, inductance, resistance in table)
