import math

import numpy as np
import pytest

from bilkora import envelope

KNOWN = {"G": 6.2, "vsat": 1.9, "p": 1.8, "i0": 0.065, "i1": 0.045}
LEVELS = np.array([-30, -20, -10, -6, -3, 0, 3, 6], float)


def sweep(parameters=KNOWN, levels=LEVELS):
    vout = envelope.compress(envelope.incident(levels), parameters["G"], parameters["vsat"], parameters["p"])
    return levels, envelope.dbm(vout), envelope.supply(vout, parameters["vsat"], parameters["i0"], parameters["i1"])


# amplitudes and AM-AM

def test_incident_amplitude_of_0_dbm():
    assert envelope.incident(0) == pytest.approx(math.sqrt(0.1), rel=1e-9)
    assert envelope.dbm(envelope.incident(-7.5)) == pytest.approx(-7.5, abs=1e-9)


def test_compress_known_points():
    # G vin equal to vsat with p = 1 gives vsat / sqrt(2)
    assert envelope.compress(0.25, 4, 1, 1) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert envelope.compress(1e-6, 4, 1, 1) == pytest.approx(4e-6, rel=1e-9)
    assert envelope.compress(100, 4, 1, 2) == pytest.approx(1, rel=1e-6)


# drive fit

def test_fit_drive_returns_known_parameters():
    found = envelope.fit_drive(*sweep())
    for key in KNOWN:
        assert found[key] == pytest.approx(KNOWN[key], rel=1e-3), key
    assert found["rms_db"] < 1e-4


def test_fit_drive_takes_levels_in_any_order():
    levels, pout, current = sweep()
    order = np.arange(len(levels))[::-1]
    found = envelope.fit_drive(levels[order], pout[order], current[order])
    assert found["G"] == pytest.approx(KNOWN["G"], rel=1e-3)
    assert found["i1"] == pytest.approx(KNOWN["i1"], rel=1e-3)


def test_fit_drive_follows_a_lower_gain():
    lower = dict(KNOWN, G=KNOWN["G"] / 2)
    found = envelope.fit_drive(*sweep(lower))
    assert 20 * math.log10(found["G"]) == pytest.approx(20 * math.log10(KNOWN["G"] / 2), abs=0.01)


def test_fit_drive_gain_is_not_the_first_level():
    # The first level is already 0.67 dB compressed, so copying it would read low.
    levels = np.array([-3, -1, 1, 3, 5, 7, 9], float)
    found = envelope.fit_drive(*sweep(levels=levels))
    first = sweep(levels=levels)[1][0] - levels[0]
    assert found["G"] == pytest.approx(KNOWN["G"], rel=2e-3)
    assert 20 * math.log10(KNOWN["G"]) - first > 0.5


def test_fit_drive_rejects_too_few_levels():
    levels, pout, current = sweep()
    with pytest.raises(envelope.FitError, match="at least 5"):
        envelope.fit_drive(levels[:4], pout[:4], current[:4])


def test_fit_drive_rejects_a_garbled_sweep():
    levels, pout, current = sweep()
    pout = pout.copy()
    pout[3] = np.nan
    with pytest.raises(envelope.FitError, match="not a number"):
        envelope.fit_drive(levels, pout, current)
    with pytest.raises(envelope.FitError, match="differ in length"):
        envelope.fit_drive(levels, pout[:-1], current)
    with pytest.raises(envelope.FitError, match="repeats"):
        envelope.fit_drive(np.r_[levels[:-1], levels[-2]], sweep()[1], current)
    with pytest.raises(envelope.FitError, match="not positive"):
        envelope.fit_drive(levels, sweep()[1], -current)


def test_fit_drive_rejects_a_sweep_that_never_saturates():
    levels = np.array([-40, -35, -30, -25, -20], float)
    with pytest.raises(envelope.FitError, match="saturation"):
        envelope.fit_drive(*sweep(levels=levels))


# wake-up

def test_lag_known_values():
    assert envelope.lag(0, 1e-9, 0.5e-9) == 0
    assert envelope.lag(1e-9, 1e-9, 0.5e-9) == pytest.approx(1 - 2 * (math.exp(-1) - 0.5 * math.exp(-2)), rel=1e-9)
    assert envelope.lag(1e-9, 1e-9, 1e-9) == pytest.approx(1 - 2 * math.exp(-1), rel=1e-9)
    assert envelope.lag(-1e-9, 1e-9, 0.5e-9) == 0
    assert envelope.lag(50e-9, 1e-9, 0.5e-9) == pytest.approx(1, abs=1e-12)


def test_fit_wake_returns_known_lags_in_either_order():
    time = np.linspace(-5e-9, 60e-9, 6501)
    for tau, delay in ((2e-9, 0.5e-9), (0.5e-9, 2e-9)):
        found = envelope.fit_wake(time, envelope.lag(time, tau, delay))
        assert found["tau"] == pytest.approx(2e-9, rel=1e-3)
        assert found["delay"] == pytest.approx(0.5e-9, rel=1e-3)


def test_fit_wake_rejects_missing_and_garbled_records():
    time = np.linspace(-5e-9, 60e-9, 6501)
    awake = envelope.lag(time, 2e-9, 0.5e-9)
    with pytest.raises(envelope.FitError, match="missing"):
        envelope.fit_wake(np.array([]), np.array([]))
    broken = awake.copy()
    broken[100] = np.inf
    with pytest.raises(envelope.FitError, match="not a number"):
        envelope.fit_wake(time, broken)
    with pytest.raises(envelope.FitError, match="normalised"):
        envelope.fit_wake(time, 2 * awake)
    with pytest.raises(envelope.FitError, match="edge"):
        envelope.fit_wake(time + 10e-9, awake)


def test_settle_time_of_a_single_lag():
    time = np.linspace(0, 20e-9, 200001)
    assert envelope.settle_time(time, 1 - np.exp(-time / 1e-9)) == pytest.approx(1e-9 * math.log(20), rel=1e-4)


def test_settle_time_takes_the_last_exit():
    time = np.linspace(0, 20e-9, 2001)
    overshoot = np.where(time < 5e-9, 1.2, 1.0)
    assert envelope.settle_time(time, overshoot) == pytest.approx(5e-9, abs=2e-11)
    with pytest.raises(envelope.FitError, match="ends outside"):
        envelope.settle_time(time, np.where(time < 19.99e-9, 1.0, 1.2))


# transistor records

def write_wake(path, time, enable, currents):
    columns = [time, enable]
    for current in currents:
        columns += [time, current]
    rows = np.column_stack([time, enable] + [column for pair in zip([time] * len(currents), currents)
                                                for column in pair])
    np.savetxt(path, rows)


def test_wake_record_normalises_from_the_en_edge(tmp_path):
    time = np.linspace(0, 60e-9, 6001)
    enable = np.interp(time, [0, 10e-9, 10.05e-9, 60e-9], [0, 0, 1.08, 1.08])
    shape = envelope.lag(time - 10.025e-9, 1e-9, 0.3e-9)
    currents = [1e-9 + 0.005 * (k + 1) * shape for k in range(len(envelope.FEEDS))]
    write_wake(tmp_path / "wake.txt", time, enable, currents)
    found_time, awake = envelope.wake_record(tmp_path / "wake.txt", 1.08)
    assert np.interp(0, found_time, awake) == pytest.approx(0, abs=1e-4)
    assert np.interp(3e-9, found_time, awake) == pytest.approx(envelope.lag(3e-9, 1e-9, 0.3e-9), abs=2e-3)
    assert awake[-1] == pytest.approx(1, abs=1e-9)


def test_wake_record_rejects_a_garbled_file(tmp_path):
    time = np.linspace(0, 60e-9, 601)
    np.savetxt(tmp_path / "short.txt", np.column_stack([time, time, time]))
    with pytest.raises(envelope.FitError, match="collector currents"):
        envelope.wake_record(tmp_path / "short.txt", 1.2)
    currents = [np.full_like(time, 0.01)] * len(envelope.FEEDS)
    write_wake(tmp_path / "flat.txt", time, np.zeros_like(time), currents)
    with pytest.raises(envelope.FitError, match="never rises"):
        envelope.wake_record(tmp_path / "flat.txt", 1.2)


def write_level(folder, level, amplitude, current, vdd=1.2, step=0.25e-12, end=4e-9):
    time = np.arange(0, end + step / 2, step)
    rows = np.column_stack([time, amplitude * np.sin(2 * np.pi * 60e9 * time), np.full_like(time, vdd),
                            np.full_like(time, -current)])
    np.savetxt(folder / f"pae_{level:g}.txt", rows, header="time v(rfout) v(vcc) i(vcc)", comments="")


def test_drive_sweep_reads_output_and_current(tmp_path):
    # 1 V peak into 50 ohm is 10 mW, 10 dBm
    for level, amplitude, current in ((-10, 0.1, 0.07), (0, 1.0, 0.09), (-20, 0.01, 0.068),
                                      (3, 1.2, 0.1), (6, 1.3, 0.11)):
        write_level(tmp_path, level, amplitude, current)
    levels, pout, current = envelope.drive_sweep(tmp_path)
    assert list(levels) == [-20, -10, 0, 3, 6]
    assert pout[2] == pytest.approx(10, abs=1e-3)
    assert pout[1] == pytest.approx(-10, abs=1e-3)
    assert current[0] == pytest.approx(0.068, rel=1e-6)
    assert current[4] == pytest.approx(0.11, rel=1e-6)


def test_drive_sweep_needs_five_levels(tmp_path):
    for level in (-10, 0, 3):
        write_level(tmp_path, level, 0.5, 0.08)
    with pytest.raises(envelope.FitError, match="at least 5"):
        envelope.drive_sweep(tmp_path)


def test_drive_sweep_joins_its_folders(tmp_path):
    first, second = tmp_path / "drive_0", tmp_path / "drive_1"
    first.mkdir()
    second.mkdir()
    for folder, level, amplitude in ((first, -20, 0.01), (second, -10, 0.1), (first, 0, 1.0), (second, 3, 1.2),
                                     (first, 6, 1.3)):
        write_level(folder, level, amplitude, 0.08)
    levels, pout, _ = envelope.drive_sweep(second, first)
    assert list(levels) == [-20, -10, 0, 3, 6]
    assert pout[2] == pytest.approx(10, abs=1e-3)
    write_level(second, 0, 1.0, 0.08)
    with pytest.raises(envelope.FitError, match="more than one folder"):
        envelope.drive_sweep(first, second)


def test_drive_groups_hold_every_level_once():
    groups = envelope.drive_groups()
    assert len(groups) == envelope.DRIVE_DECKS
    assert sorted(level for group in groups for level in group) == sorted(envelope.LEVELS_DBM)
    assert envelope.drive_groups((-10, 0, 6), decks=4) == [(-10,), (0,), (6,)]


def test_cell_netlist_drops_the_cells_it_is_given(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* extracted\n.subckt pu inp inn outp outn emp emn pd gnd\nr1 inp inn 1\n.ends pu\n")
    folder = envelope.cell_netlist(tmp_path / "netlist", cells)
    assert ".subckt pu " not in (folder / "pu.spice").read_text().lower()
    assert ".subckt pre " in (folder / "pre.spice").read_text().lower()
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(envelope.FitError, match="no subcircuit"):
        envelope.cell_netlist(tmp_path / "other", empty)
