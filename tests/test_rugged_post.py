import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("rugged_post", ROOT / "benches" / "rugged_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

F = post.FREQUENCY
STEP = 0.25e-12
BALLAST = 80.0


def axis(start, stop):
    return np.arange(start, stop + STEP / 2, STEP)


def window_table(time, amplitude=3.0, load=complex(30, 40), ib_ua=10.0, vb=0.83, device_ma=5.0):
    """Every column the late window holds, with a sine into load and equal groups."""
    phase = 2 * np.pi * F * time
    current = amplitude / load
    table = {"time": time,
             "v(rfout)": amplitude * np.cos(phase),
             "i(lload)": abs(current) * np.cos(phase + np.angle(current)),
             "v(vcc)": np.full_like(time, 1.2), "i(vcc)": np.full_like(time, -0.1),
             "v(xcore.vb)": np.full_like(time, vb)}
    for unit, port in post.output.UNITS.items():
        for side in "pn":
            table[f"v(xcore.{port}{side})"] = np.full_like(time, vb)
            table[f"v(xcore.o{port}{side})"] = 1.2 + 0.6 * np.sin(phase)
            table[f"v(xcore.e{port}{side})"] = np.zeros_like(time)
            table[post.output.sides()[f"{unit}_{side}"]] = np.full_like(time, post.output.DEVICES * device_ma * 1e-3)
    for nodes in post.groups().values():
        table[nodes["base"]] = np.full_like(time, vb - ib_ua * 1e-6 * BALLAST)
        table[nodes["current"]] = np.full_like(time, device_ma * 1e-3)
    return table


def late(**keywords):
    return window_table(axis(14.15e-9, 14.5e-9), **keywords)


def early(**keywords):
    table = window_table(axis(8.2e-9, 8.65e-9), **keywords)
    keep = ["time", "v(rfout)", "i(lload)", "v(xcore.vb)"]
    keep += [nodes[name] for nodes in post.groups().values() for name in ("feed", "base")]
    return {name: table[name] for name in keep}


def operating(vb=0.83, base=0.829):
    point = {"x": np.array([0.0]), "v(rep)": np.array([BALLAST * post.output.REPLICA_CURRENT]),
             "v(xcore.vb)": np.array([vb])}
    for nodes in post.groups().values():
        point[nodes["base"]] = np.array([base])
    return point


def figures(late_table=None, early_table=None, point=None):
    return post.rugged_figures(late() if late_table is None else late_table,
                               early() if early_table is None else early_table,
                               operating() if point is None else point)


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_case(folder, late_table=None, early_table=None, point=None):
    write(folder / post.FILES["late"], late() if late_table is None else late_table)
    write(folder / post.FILES["early"], early() if early_table is None else early_table)
    write(folder / post.FILES["operating"], operating() if point is None else point)


def test_delivered_power_into_a_complex_load():
    # 3 V across 30 + j40 ohm: 0.5 * 9 * 30 / 2500 = 54 mW
    table = late()
    start, end = post.last_periods(table)
    assert post.delivered_power(table, start, end) == pytest.approx(54e-3, rel=1e-3)
    assert figures(table)["pout_dbm"] == pytest.approx(10 * math.log10(54), abs=0.01)


def test_delivered_power_leaves_the_reactive_part_out():
    # 2 V across 50 ohm is 40 mW, and across 16.7 - j0 ohm three times that
    assert figures(late(amplitude=2.0, load=complex(50, 0)))["pout_mw"] == pytest.approx(40.0, rel=1e-3)
    assert figures(late(amplitude=2.0, load=complex(50 / 3, 0)))["pout_mw"] == pytest.approx(120.0, rel=1e-3)
    assert figures(late(amplitude=2.0, load=complex(30, -40)))["pout_mw"] == pytest.approx(24.0, rel=1e-3)


def test_swapped_load_current_is_an_error():
    table = late()
    table["i(lload)"] = -table["i(lload)"]
    with pytest.raises(post.MeasureError, match="sign"):
        figures(table)


def test_supply_power():
    assert figures()["prf_mw"] == pytest.approx(120.0, rel=1e-6)


def test_base_current_from_the_ballast_drop():
    found = figures(late(ib_ua=12.0), early(ib_ua=12.0))
    assert found["ib_pub_n2_ua"] == pytest.approx(12.0, rel=1e-6)
    assert found["ib_min_ua"] == pytest.approx(12.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [("pua_p1", "pub_n3"), ("pub_n3", "pua_p1")])
def test_least_base_current_takes_the_lowest_group(first, second):
    table = late()
    vb = table["v(xcore.vb)"]
    # 4 uA at one group, -6 uA (out of the base) at the other
    table[post.groups()[first]["base"]] = vb - 4e-6 * BALLAST
    table[post.groups()[second]["base"]] = vb + 6e-6 * BALLAST
    found = figures(table)
    assert found["ib_min_ua"] == pytest.approx(-6.0, rel=1e-6)
    assert found[f"ib_{first}_ua"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [("pua_n2", "pub_p1"), ("pub_p1", "pua_n2")])
def test_base_shift_takes_the_largest_either_way(first, second):
    table = late()
    # a group 3 mV above its undriven 829 mV and another 5 mV below
    table[post.groups()[first]["base"]] = np.full_like(table["time"], 0.832)
    table[post.groups()[second]["base"]] = np.full_like(table["time"], 0.824)
    found = figures(table)
    assert found["base_shift_mv"] == pytest.approx(5.0, abs=1e-6)
    assert found[f"shift_{first}_mv"] == pytest.approx(3.0, abs=1e-6)
    assert found[f"shift_{second}_mv"] == pytest.approx(-5.0, abs=1e-6)


def test_vb_shift_from_the_operating_point():
    assert figures(point=operating(vb=0.825))["vb_shift_mv"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("order", [(2.1, 3.3), (3.3, 2.1)])
def test_peak_vce_takes_the_largest_side(order):
    table = late()
    phase = 2 * np.pi * F * table["time"]
    table["v(xcore.oap)"] = 1.2 + (order[0] - 1.2) * np.sin(phase)
    table["v(xcore.obn)"] = 1.2 + (order[1] - 1.2) * np.sin(phase)
    found = figures(table)
    assert found["vce_peak_v"] == pytest.approx(3.3, abs=1e-3)
    assert found["vce_pua_p2_v"] == pytest.approx(order[0], abs=1e-3)
    assert found["vce_least_v"] == pytest.approx(1.2 - 2.1, abs=1e-3)


def test_vce_is_taken_against_the_emitter():
    table = late()
    for port in post.output.UNITS.values():
        for side in "pn":
            table[f"v(xcore.e{port}{side})"] = np.full_like(table["time"], 0.2)
    assert figures(table)["vce_peak_v"] == pytest.approx(1.6, abs=1e-3)


@pytest.mark.parametrize("first, second", [("pua_p3", "pub_n1"), ("pub_n1", "pua_p3")])
def test_peak_vcb_takes_the_largest_group(first, second):
    table = late()
    # collectors peak at 1.8 V, over bases 0.1 V and 0.3 V under the others' 0.8292 V
    table[post.groups()[first]["base"]] = table[post.groups()[first]["base"]] - 0.1
    table[post.groups()[second]["base"]] = table[post.groups()[second]["base"]] - 0.3
    found = figures(table)
    assert found["vcb_peak_v"] == pytest.approx(1.8 - 0.5292, abs=1e-3)
    assert found[f"vcb_{first}_v"] == pytest.approx(1.8 - 0.7292, abs=1e-3)


@pytest.mark.parametrize("first, second", [("pua_n1", "pub_p2"), ("pub_p2", "pua_n1")])
def test_largest_device_current_takes_the_worst_device(first, second):
    table = late()
    names = post.output.sides()
    # 7 and 11 mA on one device of each side, the side's winding carrying the sum
    for stem, value in ((first, 7e-3), (second, 11e-3)):
        nodes = post.groups()[stem]
        table[nodes["current"]] = np.full_like(table["time"], value)
        table[names[nodes["side"]]] = table[names[nodes["side"]]] + value - 5e-3
    found = figures(table)
    assert found["ic_max_ma"] == pytest.approx(11.0, rel=1e-6)
    assert found[f"ic_{first}_ma"] == pytest.approx(7.0, rel=1e-6)
    assert found[f"ic_{post.groups()[second]['side']}_ma"] == pytest.approx(21.0, rel=1e-6)


def test_device_currents_read_in_either_winding_sense():
    table = late()
    name = post.output.sides()["pub_n"]
    table[name] = -table[name]
    assert figures(table)["ic_pub_n_ma"] == pytest.approx(15.0, rel=1e-6)


@pytest.mark.parametrize("scale", [-1.0, 0.5])
def test_device_currents_that_miss_their_winding_fail(scale):
    # a swapped sign or a wrong vector no longer adds up to the side's current
    table = late()
    for stem in ("pua_p1", "pua_p2", "pua_p3"):
        name = post.groups()[stem]["current"]
        table[name] = table[name] * scale
    with pytest.raises(post.MeasureError, match="feed winding"):
        figures(table)


@pytest.mark.parametrize("high", [1.015, 1.025])
def test_device_currents_take_their_share_of_the_winding(high):
    # probes that read high in saturation, one device more than the others
    table = late()
    for stem, factor in (("pua_p1", high), ("pua_p2", 1.0), ("pua_p3", 1.0)):
        name = post.groups()[stem]["current"]
        table[name] = table[name] * factor
    found = figures(table)
    total = high + 2.0
    assert found["ic_pua_p1_ma"] == pytest.approx(15.0 * high / total, rel=1e-6)
    assert found["ic_pua_p2_ma"] == pytest.approx(15.0 / total, rel=1e-6)
    assert found["ic_pua_p_ma"] == pytest.approx(15.0, rel=1e-6)
    assert found["ic_max_ma"] == pytest.approx(15.0 * high / total, rel=1e-6)


@pytest.mark.parametrize("scale", [1.04, 0.96])
def test_device_probes_beyond_the_tolerance_fail(scale):
    table = late()
    for stem in ("pub_n1", "pub_n2", "pub_n3"):
        name = post.groups()[stem]["current"]
        table[name] = table[name] * scale
    with pytest.raises(post.MeasureError, match="feed winding"):
        figures(table)


def test_settled_case_shows_no_drift():
    found = figures()
    assert found["settle_db"] == pytest.approx(0.0, abs=1e-4)
    assert found["settle_vb_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["settle_ib_ua"] == pytest.approx(0.0, abs=1e-6)


def test_drift_is_late_less_early():
    # 10% more output voltage, vb 2 mV lower and 3 uA less base current in the late window
    found = figures(late(amplitude=3.3, vb=0.828, ib_ua=7.0), early())
    assert found["settle_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-3)
    assert found["settle_vb_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert found["settle_ib_ua"] == pytest.approx(-3.0, abs=1e-6)


def test_drift_of_the_least_group():
    table = early()
    vb = table["v(xcore.vb)"]
    # 1 uA at one group early and 4 uA at another late
    table[post.groups()["pua_n3"]["base"]] = vb - 1e-6 * BALLAST
    late_table = late()
    late_table[post.groups()["pub_p2"]["base"]] = late_table["v(xcore.vb)"] - 4e-6 * BALLAST
    assert figures(late_table, table)["settle_ib_ua"] == pytest.approx(3.0, abs=1e-6)


def test_windows_too_close_fail():
    table = window_table(axis(9.5e-9, 9.9e-9))
    with pytest.raises(post.MeasureError, match="apart"):
        figures(early_table={name: table[name] for name in early()})


def test_window_longer_than_the_file_fails():
    table = window_table(axis(8.5e-9, 8.65e-9))
    with pytest.raises(post.MeasureError):
        figures(early_table={name: table[name] for name in early()})


@pytest.mark.parametrize("peak, flagged", [(1.9, 0.0), (2.1, 1.0)])
def test_beyond_fit_above_two_volts(peak, flagged):
    table = late()
    for port in post.output.UNITS.values():
        for side in "pn":
            table[f"v(xcore.o{port}{side})"] = 1.2 + (peak - 1.2) * np.sin(2 * np.pi * F * table["time"])
    assert figures(table)["beyond_fit"] == flagged


@pytest.mark.parametrize("trough, flagged", [(0.45, 0.0), (0.35, 1.0)])
def test_beyond_fit_below_the_fitted_floor(trough, flagged):
    table = late()
    for port in post.output.UNITS.values():
        for side in "pn":
            table[f"v(xcore.o{port}{side})"] = 1.0 + (1.0 - trough) * np.sin(2 * np.pi * F * table["time"])
    found = figures(table)
    assert found["vce_peak_v"] < post.output.FITTED_VCE[1]
    assert found["vce_least_v"] == pytest.approx(trough, abs=1e-3)
    assert found["beyond_fit"] == flagged


def test_trough_below_the_floor_prints_a_note(tmp_path, capsys):
    write_case(tmp_path)
    table = late()
    table["v(xcore.obn)"] = 1.0 + 0.79 * np.sin(2 * np.pi * F * table["time"])
    write(tmp_path / post.FILES["late"], table)
    assert post.main(["rugged_post.py", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "beyond_fit = 1" in printed
    assert "note: the least Vce of 0.210 V lies below" in printed
    assert "note: the peak Vce" not in printed


def test_beyond_fit_prints_a_note(tmp_path, capsys):
    write_case(tmp_path)
    table = late()
    for port in post.output.UNITS.values():
        table[f"v(xcore.o{port}p)"] = 1.2 + 1.1 * np.sin(2 * np.pi * F * table["time"])
    write(tmp_path / post.FILES["late"], table)
    assert post.main(["rugged_post.py", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "beyond_fit = 1" in printed
    assert "note: the peak Vce of 2.300 V lies above" in printed


def test_file_round_trip(tmp_path, capsys):
    write_case(tmp_path)
    assert post.main(["rugged_post.py", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "ic_max_ma = 5" in printed
    assert "beyond_fit = 0" in printed
    assert "note:" not in printed


@pytest.mark.parametrize("name", list(post.FILES.values()))
def test_missing_file_fails(tmp_path, name):
    write_case(tmp_path)
    (tmp_path / name).unlink()
    assert post.main(["rugged_post.py", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / post.FILES["late"]
    lines = path.read_text().splitlines()
    lines[9] = lines[9].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert post.main(["rugged_post.py", str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["i(lload)", "v(xcore.vb)", "ic(xcore.xpub.xqn3)", "v(xcore.xpua.bp2)"])
def test_missing_waveform_fails(name):
    table = late()
    del table[name]
    with pytest.raises(post.MeasureError):
        figures(table)


def test_missing_early_waveform_fails():
    table = early()
    del table["v(xcore.xpub.bn1)"]
    with pytest.raises(post.MeasureError):
        figures(early_table=table)


def test_dead_replica_fails():
    point = operating()
    point["v(rep)"] = np.array([0.0])
    with pytest.raises(post.MeasureError):
        figures(point=point)
