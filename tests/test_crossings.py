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


SLOW_LOW_HOT = crossings.CROSSINGS["slow_hbt_fast_passives_lowv_hot"]
FAST_HIGH_COLD = crossings.CROSSINGS["fast_hbt_slow_passives_highv_cold"]
GOOD = {"gain_db": 12.4, "droop_db": 1.1, "k_min": 7.5, "delta_max": 0.95, "pout_dbm": 11.2}


def test_every_end_of_supply_and_temperature_is_crossed_both_ways():
    ends = {(corner["vdd"], corner["temp"], corner["hbt"], corner["cap"]) for corner in crossings.CROSSINGS.values()}
    for vdd in (1.14, 1.26):
        for temp in (85, -20):
            assert (vdd, temp, "wcs", "bcs") in ends
            assert (vdd, temp, "bcs", "wcs") in ends


def test_crossing_that_holds_every_row_has_no_miss():
    assert crossings.misses("case", GOOD, SLOW_LOW_HOT) == []


def test_gain_under_the_limit_is_a_miss():
    found = crossings.misses("case", dict(GOOD, gain_db=11.58), SLOW_LOW_HOT)
    assert found == ["gain_db 11.58 (at least 12)"]


def test_droop_over_and_k_under_are_both_found():
    found = crossings.misses("case", dict(GOOD, droop_db=3.2, k_min=0.9), FAST_HIGH_COLD)
    assert found == ["droop_db 3.2 (at most 3)", "k_min 0.9 (at least 1)"]


def test_output_is_held_only_at_slow_low_supply_and_hot():
    quiet = dict(GOOD, pout_dbm=9.5)
    assert crossings.misses("case", quiet, FAST_HIGH_COLD) == []
    assert crossings.misses("case", quiet, SLOW_LOW_HOT) == ["pout_dbm 9.5 (at least 10)"]


def test_missing_figure_is_a_miss():
    values = dict(GOOD)
    del values["delta_max"]
    assert crossings.misses("case", values, SLOW_LOW_HOT) == ["delta_max not measured"]


def test_page_lists_the_misses_of_each_crossing():
    found = {"slow_hbt_fast_passives_lowv_hot": dict(GOOD, gain_db=11.58, rl_min_db=14.9, kick_decay=1e-3,
                                                      irf_ua=1e-4, prf_mw=90.0, vce_peak_v=1.8, ib_min_ua=15.0,
                                                      ic_shift_pct=18.0, mirror_pct=4.0),
             "fast_hbt_slow_passives_highv_cold": dict(GOOD, gain_db=18.5, rl_min_db=10.4, kick_decay=1e-3,
                                                        irf_ua=2e-3, prf_mw=140.0, vce_peak_v=2.5, ib_min_ua=10.0,
                                                        ic_shift_pct=70.0, mirror_pct=3.0)}
    text = crossings.page(found, "abc1234")
    assert "Of 2 crossings, 1 missed a held row." in text
    assert "missed gain_db 11.58 (at least 12)" in text
    assert text.count("     - met") == 1
