import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from bilkora import ruggedness, spice


@pytest.mark.parametrize("phase, expected", [(0, 150), (90, complex(30, 40)), (180, 50 / 3), (270, complex(30, -40)),
                                             (ruggedness.MATCHED, 50)])
def test_load_of_a_phase(phase, expected):
    assert ruggedness.load(phase) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("phase", ruggedness.PHASES)
def test_every_load_is_three_to_one(phase):
    load = ruggedness.load(phase)
    assert abs((load - 50) / (load + 50)) == pytest.approx(0.5, abs=1e-12)


def test_sweep_holds_every_case():
    found = ruggedness.cases()
    assert len(found) == 85
    assert ("overdrive", "ff_cold", ruggedness.MATCHED) in found
    assert not any(bench == "vswr" and phase < 0 for bench, _, phase in found)


def test_given_phases_replace_both_lists():
    found = ruggedness.cases(corners=("tt",), phases=(90.0, -1.0))
    assert found == [("vswr", "tt", 90.0), ("vswr", "tt", -1.0), ("overdrive", "tt", 90.0), ("overdrive", "tt", -1.0)]


@pytest.mark.parametrize("bench", ruggedness.DRIVES)
def test_deck_sets_the_phase_and_corner_once(bench):
    text = ruggedness.deck(bench, "ff_hot", 135)
    assert re.findall(r"(?m)^\.param phase=(\S+)$", text) == ["135"]
    assert re.findall(r"(?m)^\.param vdd=(\S+)$", text) == ["1.26"]
    assert re.findall(r"(?m)^\.param pin_dbm=(\S+)$", text) == [str(ruggedness.DRIVES[bench])]
    assert "hbt_bcs" in text and "hbt_typ" not in text


def test_deck_without_a_phase_fails(tmp_path, monkeypatch):
    (tmp_path / "vswr.sp").write_text("bare\n.param vdd=1.2\n.param vlogic=1.2\nv1 a 0 {vdd}\n.end\n")
    monkeypatch.setattr(spice, "BENCHES", tmp_path)
    with pytest.raises(spice.SimulationError):
        ruggedness.deck("vswr", "tt", 45)


def test_load_read_from_the_log():
    # 30 ohm, 106.1 pH and the 2.65 nF stand-in
    log = "@rload[resistance] = 3.000000e+01\n@lload[inductance] = 1.061033e-10\n@cload[capacitance] = 2.652582e-09\n"
    assert ruggedness.simulated_load(log) == pytest.approx(complex(30, 40), abs=0.01)
    assert ruggedness.simulated_load("no load printed") is None


def test_cpu_seconds_take_the_last_total():
    log = "Total analysis time (seconds) = 3.5\nmore\nTotal analysis time (seconds) = 201.25\n"
    assert ruggedness.cpu_seconds(log) == 201.25
    assert ruggedness.cpu_seconds("") is None


def test_limits_are_the_project_rows():
    bounds = ruggedness.limits()
    assert bounds["vswr", "vcb_peak_v"] == ("vswr_vcb", None, 5.1)
    assert bounds["overdrive", "ic_max_ma"] == ("overdrive_device_current", None, 12)
    assert bounds["overdrive", "settle_db"][1:] == (-0.05, 0.05)
    assert ("vswr", "pout_dbm") not in bounds


@pytest.mark.parametrize("first, second", [("vcb_peak_v", "ic_max_ma"), ("ic_max_ma", "vcb_peak_v")])
def test_missed_names_every_row_out_of_bounds(first, second):
    bounds = {("vswr", "vcb_peak_v"): ("vswr_vcb", None, 5.1), ("vswr", "ic_max_ma"): ("vswr_device_current", None, 12),
              ("vswr", "settle_db"): ("vswr_settled", -0.05, 0.05)}
    figures = {"vcb_peak_v": 2.4, "ic_max_ma": 9.0, "settle_db": -0.08}
    figures[first] = {"vcb_peak_v": 5.3, "ic_max_ma": 12.4}[first]
    assert sorted(ruggedness.missed("vswr", figures, bounds)) == sorted([bounds["vswr", first][0], "vswr_settled"])
    figures["settle_db"] = 0.01
    assert ruggedness.missed("vswr", figures, bounds) == [bounds["vswr", first][0]]
    assert ruggedness.missed("overdrive", figures, bounds) == []


def test_missing_figure_is_a_miss():
    bounds = {("vswr", "vcb_peak_v"): ("vswr_vcb", None, 5.1)}
    assert ruggedness.missed("vswr", {}, bounds) == ["vswr_vcb"]


def figures(**changes):
    found = {name: 1.0 for name, _, _ in ruggedness.COLUMNS} | {"load": None, "cpu_s": 200.0, "beyond_fit": 0.0}
    return found | changes


def test_table_marks_failures_misses_and_extrapolation():
    bounds = {("overdrive", "vcb_peak_v"): ("overdrive_vcb", None, 5.1)}
    results = [(("vswr", "tt", 90), figures(), ""),
               (("overdrive", "ff_hot", 45), figures(vcb_peak_v=5.4, beyond_fit=1.0), ""),
               (("overdrive", "ff_cold", -1), {}, "ngspice failed on run.sp: timestep too small")]
    page = ruggedness.table(results, "abc1234", bounds)
    assert "Of 3 cases, 1 failed to simulate and 1 missed a project row" in page
    assert "commit abc1234" in page
    assert "     - failed: ngspice failed on run.sp: timestep too small" in page
    assert "     - missed overdrive_vcb, beyond the fit" in page
    assert "     - 30.0 + j40.0" in page and "     - 50.0 + j0.0" in page
    assert "``make ruggedness`` on commit abc1234" in page
    assert page.startswith(".. Written by bilkora/ruggedness.py")
    # three summary rows and three cases, each table with its header
    assert page.count("   * - ") == 8
    assert "   * - vswr\n     - 0\n" in page and "   * - overdrive\n     - +6\n" in page


def test_a_case_that_fails_is_a_row_and_fails_the_sweep(tmp_path, monkeypatch):
    def broken(deck, folder, name):
        raise spice.SimulationError("ngspice failed on run.sp: timestep too small")

    monkeypatch.setattr(spice, "extracted_netlist", lambda folder: folder)
    monkeypatch.setattr(spice, "run", broken)
    monkeypatch.setattr(ruggedness, "BUILD", tmp_path)
    monkeypatch.setattr(ruggedness, "ProcessPoolExecutor", ThreadPoolExecutor)
    page = tmp_path / "sweep.rst"
    status = ruggedness.main(["--corners", "tt", "--phases", "90", "--benches", "vswr", "--jobs", "1", "--table", str(page)])
    assert status == 1
    text = page.read_text()
    assert "failed: ngspice failed on run.sp: timestep too small" in text
    assert "``python3 -m bilkora.ruggedness --corners tt --phases 90" in text


def test_impedance_keeps_no_negative_zero():
    assert ruggedness.impedance(complex(50, -1e-9)) == "50.0 + j0.0"
    assert ruggedness.impedance(complex(19.16, -18.07)) == "19.2 - j18.1"


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        ruggedness.main(["--corners", "tt,slow"])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_takes_the_worst_phase_either_way(order):
    bounds = {("vswr", "ic_max_ma"): ("vswr_device_current", None, 12)}
    runs = [(("vswr", "ff_cold", 45), figures(ib_min_ua=-8.1, ic_max_ma=6.0, pout_dbm=12.4), ""),
            (("vswr", "ff_cold", 180), figures(ib_min_ua=6.2, ic_max_ma=12.5, pout_dbm=13.7), "")]
    runs = [runs[order[0]], runs[order[1]]]
    (row,) = ruggedness.summary(runs, bounds)
    columns = [name for name, *_ in ruggedness.WORST]
    assert row[:3] == ["vswr", "0", "ff_cold"]
    assert row[3 + columns.index("ib_min_ua")] == "-8.1 (45)"
    assert row[3 + columns.index("ic_max_ma")] == "12.50 (180)"
    assert row[3 + columns.index("pout_dbm")] == "12.40 (45)"
    assert row[-1] == "1 of 2 missed"


def test_summary_counts_a_failed_case():
    runs = [(("overdrive", "ff_hot", -1), figures(), ""), (("overdrive", "ff_hot", 90), {}, "timestep too small")]
    (row,) = ruggedness.summary(runs, {})
    assert row[3 + [name for name, *_ in ruggedness.WORST].index("ib_min_ua")] == "1.0 (50 ohm)"
    assert row[-1] == "1 of 2 met, 1 failed"


def test_remeasure_of_a_case_never_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ruggedness, "BUILD", tmp_path)
    case, found, error = ruggedness.remeasure(("vswr", "tt", 90))
    assert found == {} and "never run" in error
