"""Decks of the crossing runs carry the crossing's own supply and parameters."""

import re

import pytest

from bilkora import crossings, spice


@pytest.mark.parametrize("bench", crossings.BENCH_NAMES)
def test_deck_sets_the_crossing_once(bench):
    corner = crossings.CROSSINGS["ff_hot_lowv"]
    text = crossings.deck(bench, corner)
    assert re.findall(r"(?m)^\.param vdd=(\S+)$", text) == ["1.14"]
    assert re.findall(r"(?m)^\.param vlogic=(\S+)$", text) == ["1.08"]
    assert re.findall(r"(?m)^\.temp (\S+)$", text) == ["85"]
    assert "hbt_bcs" in text and "res_bcs" in text and "hbt_typ" not in text


def test_deck_without_the_parameter_fails(tmp_path, monkeypatch):
    (tmp_path / "bare.sp").write_text("bare\n.param vdd=1.2\nv1 a 0 {vdd}\n.end\n")
    monkeypatch.setattr(spice, "BENCHES", tmp_path)
    with pytest.raises(spice.SimulationError):
        crossings.deck("bare", crossings.CROSSINGS["ss_cold_highv"])
