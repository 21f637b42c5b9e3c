"""Measurements and decks of the datasheet's plots, on inputs with known answers."""

import re
from pathlib import Path

import numpy as np
import pytest

from bilkora import datasheet
from bilkora.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

GAIN_SAMPLES = [16.02, 15.74, 15.51, 16.26, 15.63, 15.95, 16.11, 15.80, 16.19, 15.88]
POUT_SAMPLES = [14.10, 13.62, 14.33, 13.95, 14.48, 13.77, 14.21, 13.89, 14.02, 14.40]


# mismatch samples

VALUES = CASES / "datasheet_values.csv"


def test_samples_in_sample_order():
    np.testing.assert_allclose(datasheet.mismatch("gain_mismatch", 10, VALUES), GAIN_SAMPLES, rtol=0, atol=1e-12)
    np.testing.assert_allclose(datasheet.mismatch("pout_samples", 10, VALUES), POUT_SAMPLES, rtol=0, atol=1e-12)


def test_samples_of_another_corner():
    with pytest.raises(DatasheetError, match=r"holds samples \[1\]"):
        datasheet.mismatch("gain_mismatch", 10, VALUES, corner="ff_hot")
    with pytest.raises(DatasheetError, match=r"holds samples \[\]"):
        datasheet.mismatch("gain_mismatch", 10, VALUES, corner="ss_hot")


def test_samples_of_a_row_without_samples():
    with pytest.raises(DatasheetError, match=r"holds samples \[\] of pout_mismatch"):
        datasheet.mismatch("pout_mismatch", 10, VALUES)


@pytest.mark.parametrize("case, message", [
    ("missing", r"samples \[1, 2, 3, 4, 5, 6, 8, 9, 10\]"),
    ("garbled", "sample 4 as ''"),
    ("schematic", "schematic netlist"),
    ("semicolons", "no row, where, value and netlist columns"),
    ("extra", "not 1 to 10"),
    ("twice", "two values of gain_mismatch at tt sample 2"),
])
def test_bad_values_fail(case, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.mismatch("gain_mismatch", 10, CASES / f"datasheet_values_{case}.csv")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="signoff run"):
        datasheet.mismatch("gain_mismatch", 10, tmp_path / "values.csv")


def test_main_stops_without_values(tmp_path, monkeypatch):
    def refuse(folder):
        raise AssertionError("an extraction was started without mismatch samples")

    monkeypatch.setattr(datasheet.spice, "extracted_netlist", refuse)
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.main(["--values", str(tmp_path / "values.csv")])


# gain

FREQUENCY = np.linspace(1e9, 120e9, 120)


def test_band_figures_of_a_peak():
    decibels = 20 - 0.1 * (FREQUENCY / 1e9 - 60) ** 2
    centre, least = datasheet.band_figures(FREQUENCY, decibels)
    assert centre == pytest.approx(20.0, abs=1e-9)
    assert least == pytest.approx(20 - 1.6, abs=1e-9)


@pytest.mark.parametrize("slope, least", [(0.2, 20 - 0.6), (-0.2, 20 - 0.8)])
def test_band_figures_pick_the_low_edge(slope, least):
    decibels = 20 + slope * (FREQUENCY / 1e9 - 60)
    centre, found = datasheet.band_figures(FREQUENCY, decibels)
    assert centre == pytest.approx(20.0, abs=1e-9)
    assert found == pytest.approx(least, abs=1e-9)


def test_band_figures_of_a_notch_inside():
    decibels = np.full_like(FREQUENCY, 15.0)
    decibels[61] = 9.0
    assert datasheet.band_figures(FREQUENCY, decibels) == pytest.approx((15.0, 9.0))


@pytest.mark.parametrize("frequency, decibels", [
    (FREQUENCY, np.where(FREQUENCY == 60e9, np.nan, 15.0)),
    (FREQUENCY[::-1], np.full(120, 15.0)),
    (FREQUENCY[:50], np.full(50, 15.0)),
])
def test_band_figures_of_bad_curves_fail(frequency, decibels):
    with pytest.raises(DatasheetError):
        datasheet.band_figures(frequency, decibels)


# drive

LEVELS = np.arange(-20, 7, 2.0)


def compressing(levels, gain=15.0, knee=0.0, slope=0.5):
    """Output with a flat gain up to the knee, then rising slope dB a dB of input."""
    return gain + np.minimum(levels, knee) + slope * np.maximum(levels - knee, 0)


def test_compression_point():
    assert datasheet.compression_point(LEVELS, compressing(LEVELS)) == pytest.approx(2.0, abs=1e-9)
    assert datasheet.compression_point(LEVELS, compressing(LEVELS), drop=2) == pytest.approx(4.0, abs=1e-9)
    assert datasheet.compression_point(LEVELS, compressing(LEVELS, knee=-8)) == pytest.approx(-6.0, abs=1e-9)


def test_compression_point_between_levels():
    # 0.4 dB lost a dB beyond 0 dBm in: 1 dB at 2.5 dBm, between the levels 2 and 4
    pout = compressing(LEVELS, slope=0.6)
    assert datasheet.compression_point(LEVELS, pout) == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("slope", [1.0, 1.2, 0.96])
def test_no_compression_in_the_sweep(slope):
    assert datasheet.compression_point(LEVELS, compressing(LEVELS, slope=slope)) is None


@pytest.mark.parametrize("levels, pout", [
    (LEVELS, compressing(LEVELS)[:-1]),
    (LEVELS[::-1], compressing(LEVELS[::-1])),
    (LEVELS, np.where(LEVELS == 0, np.nan, compressing(LEVELS))),
    (LEVELS[:1], compressing(LEVELS[:1])),
])
def test_compression_point_of_bad_sweeps_fails(levels, pout):
    with pytest.raises(DatasheetError):
        datasheet.compression_point(levels, pout)


def model_run(tmp_path, card):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "bilkora_tt.model").write_text(card)
    return tmp_path / "spec" / "values.csv"


def test_model_curves_of_a_known_card(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "BUILD", tmp_path / "build")
    values = model_run(tmp_path, ".model bilkora_tt bilkora_pa G=5 vsat=1.6 p=1 i0=0.07 i1=0.02 tau=1e-09 "
                                 "delay=5e-10 vlogic=1.2\n")
    levels = np.array([-30.0, -20.0])
    pout, pae = datasheet.model_curves("tt", levels, values)
    # 13.98 dB of gain, 0.0042 and 0.042 dB compressed
    np.testing.assert_allclose(pout, levels + 20 * np.log10(5) - [0.0042, 0.0422], atol=2e-4)
    # 1.2 V at the tt corner, and 70.2 mA at -20 dBm
    drawn = 0.07 + 0.02 * (np.sqrt(2 * 50e-3 * 10 ** (pout / 10)) / 1.6) ** 2
    assert drawn[1] == pytest.approx(0.0702, abs=1e-4)
    expected = (10 ** (pout / 10) - 10 ** (levels / 10)) * 1e-3 / (1.2 * drawn) * 100
    np.testing.assert_allclose(pae, expected, rtol=1e-4)
    assert datasheet.checked_model(None, LEVELS) is None


def test_model_curves_without_a_card_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "BUILD", tmp_path / "build")
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.model_curves("tt", LEVELS, tmp_path / "values.csv")
    values = model_run(tmp_path, ".model bilkora_tt resistor r=1\n")
    with pytest.raises(DatasheetError, match="not a model card"):
        datasheet.model_curves("tt", LEVELS, values)


def test_model_curves_are_checked():
    pout, pae = datasheet.checked_model((list(LEVELS + 15), [5.0] * len(LEVELS)), LEVELS)
    np.testing.assert_array_equal(pout, LEVELS + 15)
    assert pae.shape == LEVELS.shape
    with pytest.raises(DatasheetError, match="not 14 levels"):
        datasheet.checked_model((LEVELS[:-1], LEVELS[:-1]), LEVELS)
    with pytest.raises(DatasheetError, match="not finite"):
        datasheet.checked_model((LEVELS * np.nan, LEVELS), LEVELS)
    with pytest.raises(DatasheetError, match="no pair"):
        datasheet.checked_model(LEVELS, LEVELS)


def test_pae_deck_sweeps_the_levels():
    text = datasheet.pae_deck("ss_hot")
    assert re.findall(r"(?m)^\s*foreach level (.*)$", text) == ["-20 -16 -12 -8 -4 -2 0 2 4 6"]
    assert re.findall(r"(?m)^\.temp (\S+)$", text) == ["85"]


# wake-up

def test_wake_deck_brings_ready_out(tmp_path):
    program = tmp_path / "build" / "rtl" / "sequencer.vvp"
    program.parent.mkdir(parents=True)
    program.write_text("")
    text = datasheet.wake_deck(root=tmp_path)
    assert "$ROOT" not in text
    assert f'sim_args=["{program}"]' in text
    assert re.search(r"(?m)^aout \[dfc dpd dready\] \[fclogic pdlogic readylogic\] toanalog$", text)
    assert re.search(r"(?m)^xbufready readylogic ready vlogic 0 outbuf$", text)
    assert re.search(r"(?m)^\.save .*\bv\(ready\)", text)
    assert re.search(r"(?m)^wrdata wake\.txt v\(en\) v\(fc\) v\(ready\) v\(xcore\.vb\) i\(", text)
    assert re.findall(r"(?m)^\.param vlogic=(\S+)$", text) == ["1.2"]


def test_wake_deck_without_the_sequencer_fails(tmp_path):
    with pytest.raises(DatasheetError, match="make rtl"):
        datasheet.wake_deck(root=tmp_path)


def test_first_segment_value():
    log = "settle_ns = 2.5\nfc_ns = 15.1\nedge = 3e-7\nsettle_ns = 4.25\nfc_ns = 10.3\n"
    assert datasheet.segment_values(log, "settle_ns") == [2.5, 4.25]
    assert datasheet.segment_values(log, "fc_ns") == [15.1, 10.3]


@pytest.mark.parametrize("log", [
    "settle_ns = failed, a measure found no point in segment 1\nsettle_ns = 4.25\n",
    "settle_ns = 2.5\n",
    "fc_ns = 15.1\n",
])
def test_segment_values_missing_fail(log):
    with pytest.raises(DatasheetError):
        datasheet.segment_values(log, "settle_ns")


TIME = np.linspace(0, 10e-9, 1001)


def test_rising_edge():
    # 0 to 1.2 V over 0.1 ns from 2 ns: half way at 2.05 ns
    en = np.interp(TIME, [0, 2e-9, 2.1e-9, 10e-9], [0, 0, 1.2, 1.2])
    assert datasheet.rising_edge(TIME, en, 0.6) == pytest.approx(2.05e-9, abs=1e-15)


def test_rising_edge_is_the_first():
    en = np.interp(TIME, [0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 5e-9, 5.1e-9, 10e-9], [1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])
    assert datasheet.rising_edge(TIME, en, 0.6) == pytest.approx(3.05e-9, abs=1e-15)
    with pytest.raises(DatasheetError, match="no rising crossing"):
        datasheet.rising_edge(TIME, 1.2 - en, 2.0)


def test_normalised_keeps_the_sign():
    current = np.interp(TIME, [0, 4e-9, 10e-9], [0, -6e-3, -3e-3])
    found = datasheet.normalised(TIME, current, 10e-9)
    assert found[-1] == pytest.approx(1.0)
    assert found[400] == pytest.approx(2.0)
    assert found[0] == pytest.approx(0.0)


@pytest.mark.parametrize("values, at", [(np.full_like(TIME, 1e-3), 11e-9), (np.zeros_like(TIME), 10e-9),
                                        (np.full_like(TIME, np.nan), 10e-9)])
def test_normalised_bad_inputs_fail(values, at):
    with pytest.raises(DatasheetError):
        datasheet.normalised(TIME, values, at)


def step(start, settle):
    """0 before start, then 1.2 falling linearly to 1 over settle seconds."""
    return np.interp(TIME, [0, start, start + 1e-12, start + settle, 10e-9], [0, 0, 1.2, 1.0, 1.0])


def test_settle_time_is_the_last_exit():
    # 1.2 to 1 over 4 ns enters the 5% band 3 ns after its start
    early, late = step(1e-9, 4e-9), step(2e-9, 4e-9)
    assert datasheet.settle_time(TIME, [early, late]) == pytest.approx(5e-9, abs=1e-12)
    assert datasheet.settle_time(TIME, [late, early]) == pytest.approx(5e-9, abs=1e-12)
    assert datasheet.settle_time(TIME, [early]) == pytest.approx(4e-9, abs=1e-12)
    assert datasheet.settle_time(TIME, [early], band=0.1) == pytest.approx(3e-9, abs=1e-12)


def test_settle_time_from_below():
    rising = np.interp(TIME, [0, 1e-9, 5e-9, 10e-9], [0, 0, 1.0, 1.0])
    assert datasheet.settle_time(TIME, [rising]) == pytest.approx(4.8e-9, abs=1e-15)


def test_settle_time_of_curves_that_never_settle_fails():
    with pytest.raises(DatasheetError, match="at the end"):
        datasheet.settle_time(TIME, [step(1e-9, 4e-9), np.full_like(TIME, 1.5)])
    with pytest.raises(DatasheetError, match="never leave"):
        datasheet.settle_time(TIME, [np.ones_like(TIME)])
