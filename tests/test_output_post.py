import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("output_post", ROOT / "benches" / "output_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

F = post.FREQUENCY


def synthetic(amplitude=1.0, supply_current=0.05, vdd=1.2, end=2e-9, step=0.25e-12, reference=2e-3):
    """A table with every column the power bench writes, at known values."""
    time = np.arange(0, end + step / 2, step)
    table = {"time": time, "v(rfout)": amplitude * np.sin(2 * np.pi * F * time),
             "v(vcc)": np.full_like(time, vdd), "i(vcc)": np.full_like(time, -supply_current),
             "v(rep)": np.full_like(time, 80.0 * post.REPLICA_CURRENT),
             post.REFERENCE: np.full_like(time, reference)}
    for unit, port in post.UNITS.items():
        for side in "pn":
            table[f"v(xcore.o{port}{side})"] = 1.2 + 0.5 * np.sin(2 * np.pi * F * time)
            table[f"v(xcore.e{port}{side})"] = np.zeros_like(time)
            table[f"v(xcore.{port}{side})"] = np.full_like(time, 0.9)
            for k in range(1, post.DEVICES + 1):
                # 0.8 mV over 80 ohm is 10 uA
                table[f"v(xcore.x{unit}.b{side}{k})"] = np.full_like(time, 0.9 - 0.8e-3)
    for name in post.sides().values():
        table[name] = np.full_like(time, 0.016)
    return table


def operating(table, scale=1.0):
    """The undriven point: every feed current at the table's first value times scale."""
    point = {"x": np.array([0.9]), "v(rep)": table["v(rep)"][:1].copy()}
    for name in post.sides().values():
        point[name] = table[name][:1] * scale
    return point


def figures_of(table, point=None, temperature=27.0):
    return post.power_figures(table, operating(table) if point is None else point, temperature)


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_sine_power_in_dbm():
    # 1 V amplitude into 50 ohm is 10 mW
    figures = figures_of(synthetic(amplitude=1.0))
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["settle_db"] == pytest.approx(0.0, abs=1e-3)


def test_half_amplitude_is_six_db_down():
    figures = figures_of(synthetic(amplitude=0.5))
    assert figures["pout_dbm"] == pytest.approx(10.0 - 20 * math.log10(2), abs=0.01)


def test_third_harmonic_is_left_out():
    # 1 V at 60 GHz is 10 mW whatever the 0.5 V at 180 GHz adds (12.5 mW in all)
    table = synthetic()
    time = table["time"]
    table["v(rfout)"] = np.sin(2 * np.pi * F * time) + 0.5 * np.sin(2 * np.pi * 3 * F * time + 0.7)
    assert figures_of(table)["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_fundamental_on_an_uneven_time_axis():
    # cosine at 1.2 V (14.4 mW) with a third harmonic, on steps of 0.1 to 0.4 ps
    steps = np.random.default_rng(7).uniform(0.1e-12, 0.4e-12, 9000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    values = 1.2 * np.cos(2 * np.pi * F * time + 0.3) + 0.4 * np.cos(2 * np.pi * 3 * F * time)
    start, stop = time[-1] - 40 / F, time[-1] - 20 / F
    amplitude = post.fundamental(time, values, start, stop)
    assert abs(amplitude) == pytest.approx(1.2, rel=1e-3)
    table = {"time": time, "v(rfout)": values}
    assert post.output_power(table, start, stop) == pytest.approx(14.4e-3, rel=2e-3)


@pytest.mark.parametrize("periods", [20.5, 19.75, 0.0])
def test_window_of_broken_periods_fails(periods):
    time = np.arange(0, 2e-9, 0.25e-12)
    values = np.sin(2 * np.pi * F * time)
    with pytest.raises(post.MeasureError):
        post.fundamental(time, values, 0.5e-9, 0.5e-9 + periods / F)


def test_supply_power_sign_and_size():
    figures = figures_of(synthetic(supply_current=0.05, vdd=1.2))
    assert figures["prf_mw"] == pytest.approx(60.0, rel=1e-6)


@pytest.mark.parametrize("vdd, reference, total", [(1.2, 2e-3, 62.4), (1.2, 4e-3, 64.8), (1.26, 2e-3, 65.4)])
def test_total_power_counts_the_reference_from_the_bias_supply(vdd, reference, total):
    # 50 mA from the RF supply, and the reference's 2 or 4 mA from 1.2 V whatever vcc is
    figures = figures_of(synthetic(supply_current=0.05, vdd=vdd, reference=reference))
    assert figures["iref_ma"] == pytest.approx(reference * 1e3, rel=1e-6)
    assert figures["ptotal_mw"] == pytest.approx(total, rel=1e-6)


def test_total_power_is_taken_over_the_last_window():
    table = synthetic(supply_current=0.05)
    time = table["time"]
    middle = time[-1] - post.PERIODS / F
    table[post.REFERENCE] = np.where(time >= middle, 3e-3, 1e-3)
    assert figures_of(table)["ptotal_mw"] == pytest.approx(63.6, rel=1e-3)


@pytest.mark.parametrize("reference", [-2e-3, 0.0])
def test_reference_off_or_reversed_fails(reference):
    with pytest.raises(post.MeasureError):
        figures_of(synthetic(reference=reference))


def test_missing_reference_current_fails():
    table = synthetic()
    del table[post.REFERENCE]
    with pytest.raises(post.MeasureError):
        figures_of(table)


def test_settling_compares_the_last_two_windows():
    table = synthetic()
    time = table["time"]
    middle = time[-1] - post.PERIODS / F
    table["v(rfout)"] = table["v(rfout)"] * np.where(time >= middle, 1.0, 0.5)
    assert figures_of(table)["settle_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("order", [(1.9, 2.1), (2.1, 1.9)])
def test_vce_peak_takes_the_largest_side(order):
    table = synthetic()
    time = table["time"]
    table["v(xcore.oap)"] = 1.2 + (order[0] - 1.2) * np.sin(2 * np.pi * F * time)
    table["v(xcore.obn)"] = 1.2 + (order[1] - 1.2) * np.sin(2 * np.pi * F * time)
    assert figures_of(table)["vce_peak_v"] == pytest.approx(2.1, abs=1e-3)
    assert figures_of(table)["beyond_fit"] == 1


def test_vce_is_taken_against_the_emitter():
    table = synthetic()
    table["v(xcore.eap)"] = np.full_like(table["time"], 0.1)
    table["v(xcore.ean)"] = np.full_like(table["time"], 0.1)
    table["v(xcore.ebp)"] = np.full_like(table["time"], 0.1)
    table["v(xcore.ebn)"] = np.full_like(table["time"], 0.1)
    assert figures_of(table)["vce_peak_v"] == pytest.approx(1.6, abs=1e-3)
    assert figures_of(table)["beyond_fit"] == 0


@pytest.mark.parametrize("order", [(0.3, 0.5), (0.5, 0.3)])
def test_vce_trough_takes_the_least_side(order):
    table = synthetic()
    time = table["time"]
    table["v(xcore.oap)"] = 1.0 + (1.0 - order[0]) * np.sin(2 * np.pi * F * time)
    table["v(xcore.obn)"] = 1.0 + (1.0 - order[1]) * np.sin(2 * np.pi * F * time)
    assert figures_of(table)["vce_least_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures_of(table)["vce_peak_v"] < post.FITTED_VCE[1]
    assert figures_of(table)["beyond_fit"] == 1


@pytest.mark.parametrize("trough, flagged", [(0.45, 0.0), (0.35, 1.0)])
def test_beyond_fit_below_the_fitted_floor(trough, flagged):
    # a swing about 1 V, so only the low end can leave the fitted range
    table = synthetic()
    time = table["time"]
    for port in post.UNITS.values():
        for side in "pn":
            table[f"v(xcore.o{port}{side})"] = 1.0 + (1.0 - trough) * np.sin(2 * np.pi * F * time)
    found = figures_of(table)
    assert found["vce_peak_v"] < post.FITTED_VCE[1]
    assert found["vce_least_v"] == pytest.approx(trough, abs=1e-3)
    assert found["beyond_fit"] == flagged


@pytest.mark.parametrize("peak, trough, expected", [(2.1, 0.5, ["above"]), (1.5, 0.3, ["below"]),
                                                     (2.1, 0.3, ["above", "below"]), (1.5, 0.5, [])])
def test_fit_notes_name_each_end(peak, trough, expected):
    notes = post.fit_notes({"vce_peak_v": peak, "vce_least_v": trough})
    assert [note.split(" V lies ")[1].split()[0] for note in notes] == expected


@pytest.mark.parametrize("first, second", [("pua_p", "drv_n"), ("drv_n", "pua_p")])
def test_current_shift_takes_the_worst_side(first, second):
    table = synthetic()
    point = operating(table)
    names = post.sides()
    # driven 10% and 30% above the operating point
    table[names[first]] = table[names[first]] * 1.1
    table[names[second]] = table[names[second]] * 1.3
    figures = figures_of(table, point)
    assert figures["ic_shift_pct"] == pytest.approx(30.0, abs=0.01)
    assert figures[f"ic_{second}_ma"] == pytest.approx(20.8, abs=0.01)
    assert figures[f"ic0_{second}_ma"] == pytest.approx(16.0, abs=1e-6)


def test_current_read_in_either_winding_sense():
    table = synthetic()
    name = post.sides()["pre_p"]
    table[name] = -table[name]
    assert figures_of(table)["ic_pre_p_ma"] == pytest.approx(16.0, abs=1e-6)


def test_base_current_from_ballast_drop():
    figures = figures_of(synthetic())
    assert figures["ib_pua_p1_ua"] == pytest.approx(10.0, rel=1e-6)
    assert figures["ib_min_ua"] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("device", ["ib_pua_n3_ua", "ib_pub_p1_ua"])
def test_least_base_current_sees_a_reversed_device(device):
    table = synthetic()
    unit, rest = device.split("_")[1], device.split("_")[2]
    port, side, k = post.UNITS[unit], rest[0], rest[1]
    # the base sits above its feed, so the current flows out of the base
    table[f"v(xcore.x{unit}.b{side}{k})"] = np.full_like(table["time"], 0.9 + 0.4e-3)
    figures = figures_of(table)
    assert figures[device] == pytest.approx(-5.0, rel=1e-6)
    assert figures["ib_min_ua"] == pytest.approx(-5.0, rel=1e-6)


def test_mirror_tracks_the_reference_at_tt():
    assert post.mirror_deviation(dict(post.NOMINAL_MA), 27.0) == pytest.approx(0.0, abs=1e-9)


def test_mirror_scales_with_absolute_temperature():
    # at 85 C the reference is 358.15 / 300.15 of its tt value
    scale = 358.15 / 300.15
    currents = {stem: value * scale for stem, value in post.NOMINAL_MA.items()}
    assert post.mirror_deviation(currents, 85.0) == pytest.approx(0.0, abs=1e-9)


def test_mirror_fails_a_corner_that_does_not_follow():
    # tt currents held at 85 C are 16.2% under the law, past the 10% row
    deviation = post.mirror_deviation(dict(post.NOMINAL_MA), 85.0)
    assert deviation == pytest.approx((1 - 300.15 / 358.15) * 100, abs=1e-6)
    assert deviation > 10


@pytest.mark.parametrize("first, second", [("pua_p", "drv_n"), ("drv_n", "pua_p")])
def test_mirror_takes_the_worst_side(first, second):
    # 3% over at one side, 8% under at another, at -20 C
    scale = 253.15 / 300.15
    currents = {stem: value * scale for stem, value in post.NOMINAL_MA.items()}
    currents[first] *= 1.03
    currents[second] *= 0.92
    assert post.mirror_deviation(currents, -20.0) == pytest.approx(8.0, abs=1e-6)


def test_mirror_from_the_operating_point():
    # every side at 16 mA against nominal currents of 16 and 8 mA at tt
    nominal = {stem: 16.0 for stem in post.sides()}
    nominal["pre_n"] = 8.0
    currents = {stem: 16.0 for stem in post.sides()}
    assert post.mirror_deviation(currents, 27.0, nominal) == pytest.approx(100.0, abs=1e-6)
    figures = figures_of(synthetic())
    expected = max(abs(16.0 / value - 1) * 100 for value in post.NOMINAL_MA.values())
    assert figures["mirror_pct"] == pytest.approx(expected, rel=1e-6)


def test_mirror_needs_every_side():
    currents = dict(post.NOMINAL_MA)
    del currents["pub_n"]
    with pytest.raises(post.MeasureError):
        post.mirror_deviation(currents, 27.0)


def test_corner_temperature_from_the_environment():
    assert post.corner_temperature({"SIGNOFF_TEMP": "-20"}) == -20.0
    with pytest.raises(post.MeasureError):
        post.corner_temperature({})
    with pytest.raises(post.MeasureError):
        post.corner_temperature({"SIGNOFF_TEMP": "hot"})


def test_missing_temperature_fails(tmp_path, monkeypatch):
    table = synthetic()
    write(tmp_path / "power.txt", table)
    write(tmp_path / "power_op.txt", operating(table))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert post.main(["output_post.py", "power", str(tmp_path)]) == 1


def test_file_round_trip(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    table = synthetic()
    write(tmp_path / "power.txt", table)
    write(tmp_path / "power_op.txt", operating(table))
    assert post.main(["output_post.py", "power", str(tmp_path)]) == 0
    read = post.read_table(tmp_path / "power.txt")
    point = post.read_table(tmp_path / "power_op.txt", waveform=False)
    assert post.power_figures(read, point, 27.0)["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_operating_point_file_must_be_one_row(tmp_path):
    write(tmp_path / "power_op.txt", synthetic(end=0.01e-9))
    with pytest.raises(post.MeasureError):
        post.read_table(tmp_path / "power_op.txt", waveform=False)


def test_missing_operating_point_fails(tmp_path):
    write(tmp_path / "power.txt", synthetic())
    assert post.main(["output_post.py", "power", str(tmp_path)]) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(post.MeasureError):
        post.read_table(tmp_path / "power.txt")
    assert post.main(["output_post.py", "power", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "power.txt"
    write(path, synthetic(end=0.1e-9))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.MeasureError):
        post.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "power.txt"
    write(path, synthetic(end=0.1e-9))
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.MeasureError):
        post.read_table(path)


def test_missing_waveform_fails():
    table = synthetic()
    del table[f"v(xcore.xpub.bn{post.DEVICES})"]
    with pytest.raises(post.MeasureError):
        figures_of(table)


def test_run_shorter_than_two_windows_fails():
    with pytest.raises(post.MeasureError):
        figures_of(synthetic(end=0.5e-9))


def test_dead_operating_point_fails():
    table = synthetic()
    point = operating(table)
    point[post.sides()["drv_p"]] = np.array([0.0])
    with pytest.raises(post.MeasureError):
        figures_of(table, point)


def pae_table(pout_w, pdc_w):
    table = synthetic(amplitude=math.sqrt(2 * 50 * pout_w), supply_current=pdc_w / 1.2)
    return {name: table[name] for name in ("time", "v(rfout)", "v(vcc)", "i(vcc)")}


def test_pae_known_answer():
    # 10 mW out, 1 mW in, 90 mW from the supply: 10%
    figures = post.pae_figures({0.0: pae_table(10e-3, 90e-3)})
    assert figures["pae_0_pct"] == pytest.approx(10.0, rel=1e-3)
    assert figures["pout_0_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["peak_pct"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("best", [-10.0, 6.0])
def test_pae_peak_over_levels(best):
    worst = 6.0 if best == -10.0 else -10.0
    # 20 mW out of 120 mW at the best level, 2 mW out of 100 mW at the other
    tables = {best: pae_table(20e-3, 120e-3), worst: pae_table(2e-3, 100e-3)}
    figures = post.pae_figures(tables)
    expected = (20e-3 - 1e-3 * 10 ** (best / 10)) / 120e-3 * 100
    assert figures["peak_pct"] == pytest.approx(expected, rel=1e-3)
    assert "pae_m10_pct" in figures and "pae_p6_pct" in figures


def test_pae_needs_a_level():
    with pytest.raises(post.MeasureError):
        post.pae_figures({})


def test_pae_files_found_by_level(tmp_path):
    write(tmp_path / "pae_-4.txt", pae_table(5e-3, 100e-3))
    write(tmp_path / "pae_3.txt", pae_table(12e-3, 110e-3))
    tables = post.pae_tables(tmp_path)
    assert sorted(tables) == [-4.0, 3.0]
    assert post.main(["output_post.py", "pae", str(tmp_path)]) == 0


def test_pae_without_files_fails(tmp_path):
    assert post.main(["output_post.py", "pae", str(tmp_path)]) == 1


# the four-way's topology

def synthetic_four(low_unit="pub2", low_side="n", scale=0.5):
    """A four-way table at known values, with one power-unit group's base drop scaled."""
    time = np.arange(0, 2e-9 + 0.125e-12, 0.25e-12)
    table = {"time": time, "v(rfout)": np.sqrt(2) * np.sin(2 * np.pi * F * time),
             "v(vcc)": np.full_like(time, 1.2), "i(vcc)": np.full_like(time, -0.2),
             "v(rep)": np.full_like(time, 80.0 * post.REPLICA_CURRENT),
             post.REFERENCE: np.full_like(time, 6e-3)}
    for unit, port in post.UNITS4.items():
        for side in "pn":
            table[f"v(xcore.o{port}{side})"] = 1.2 + 0.5 * np.sin(2 * np.pi * F * time)
            table[f"v(xcore.e{port}{side})"] = np.zeros_like(time)
            table[f"v(xcore.{port}{side})"] = np.full_like(time, 0.9)
            drop = 0.8e-3 * (scale if (unit, side) == (low_unit, low_side) else 1)
            for k in range(1, post.DEVICES + 1):
                table[f"v(xcore.x{unit}.b{side}{k})"] = np.full_like(time, 0.9 - drop)
    stems = post.sides(post.UNITS4, post.FEEDS4)
    nominal = post.chain_nominal(stems, post.NOMINAL4_MA)
    for stem, name in stems.items():
        table[name] = np.full_like(time, nominal[stem] * 1e-3)
    return table


def four_way_figures(table):
    stems = post.sides(post.UNITS4, post.FEEDS4)
    point = {"x": np.array([0.9]), "v(rep)": table["v(rep)"][:1].copy()}
    for name in stems.values():
        point[name] = table[name][:1]
    return post.power_figures(table, point, 27.0, post.UNITS4, post.FEEDS4, post.NOMINAL4_MA)


def test_four_way_sides_name_each_chain():
    stems = post.sides(post.UNITS4, post.FEEDS4)
    assert len(stems) == 16
    assert stems["pua2_n"] == "i(l.xcore.xbalun.la2p2)"
    assert stems["pre1_p"] == "i(l.xcore.xinter1.lp1)"
    assert stems["drv2_n"] == "i(l.xcore.xsplit2.lp2)"


def test_chain_nominal_takes_the_side_of_its_stage():
    nominal = post.chain_nominal(["pua1_p", "pre2_n", "drv1_p"], post.NOMINAL4_MA)
    assert nominal == {"pua1_p": post.NOMINAL4_MA["pua_p"], "pre2_n": post.NOMINAL4_MA["pre_n"],
                       "drv1_p": post.NOMINAL4_MA["drv_p"]}
    with pytest.raises(post.MeasureError):
        post.chain_nominal(["tail1_p"], post.NOMINAL4_MA)


def test_four_way_figures():
    # sqrt(2) V into 50 ohm is 20 mW; 0.2 A from 1.2 V is 240 mW; half the drop is 5 uA
    figures = four_way_figures(synthetic_four())
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(20), abs=0.01)
    assert figures["prf_mw"] == pytest.approx(240.0, rel=1e-6)
    assert figures["ptotal_mw"] == pytest.approx(240.0 + 1.2 * 6.0, rel=1e-6)
    assert figures["ib_pub2_n1_ua"] == pytest.approx(5.0, rel=1e-6)
    assert figures["ib_min_ua"] == pytest.approx(5.0, rel=1e-6)
    assert figures["mirror_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ic_shift_pct"] == pytest.approx(0.0, abs=1e-9)


def test_four_way_least_base_current_in_either_chain():
    first = four_way_figures(synthetic_four(low_unit="pua1", low_side="p", scale=0.25))
    second = four_way_figures(synthetic_four(low_unit="pub2", low_side="n", scale=0.75))
    assert first["ib_min_ua"] == pytest.approx(2.5, rel=1e-6)
    assert second["ib_min_ua"] == pytest.approx(7.5, rel=1e-6)


def test_four_way_missing_unit_fails():
    table = synthetic_four()
    del table["v(xcore.xpua2.bp1)"]
    with pytest.raises(post.MeasureError):
        four_way_figures(table)
