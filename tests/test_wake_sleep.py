"""Tests of the wake and sleep measurements, run by ngspice on waveforms with known answers."""

import re
from pathlib import Path

import pytest

from bilkora import spice

ROOT = Path(__file__).resolve().parent.parent
WAKE = (ROOT / "benches" / "wake.sp").read_text()
SLEEP = (ROOT / "benches" / "sleep.sp").read_text()

CURRENTS = [("xinter", "lp1"), ("xinter", "lp2"), ("xsplit", "lp1"), ("xsplit", "lp2"),
            ("xbalun", "lap1"), ("xbalun", "lap2"), ("xbalun", "lbp1"), ("xbalun", "lbp2")]

# en edges and fast-charge lengths of the two segments, in ns
EDGES = (22.6, 322.4)
CHARGE = (15.0, 10.3)


def control_block(deck):
    found = re.search(r"^\.control$.*?^\.endc$", deck, re.M | re.S)
    assert found, "no control block"
    return found[0]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v:.6g}" for t, v in points) + ")"


def rising(final, settle, overshoot):
    """A current that jumps to (1 + overshoot) of its final value at each edge, holds, and ramps to the
    final value over 1 ns starting settle ns after the edge. Each argument has one entry a segment."""
    points = [(0, 0)]
    for edge, value, hold, over in zip(EDGES, final, settle, overshoot):
        points += [(edge - 0.05, 0), (edge + 0.05, value * (1 + over)), (edge + hold, value * (1 + over)),
                   (edge + hold + 1, value)]
        if edge < 300:
            points += [(200.45, value), (200.55, 0)]
    return points


def logic(high_from, high_to):
    points = [(0, 0)]
    for start, stop in zip(high_from, high_to):
        points += [(start - 0.025, 0), (start + 0.025, 1.2), (stop - 0.025, 1.2), (stop + 0.025, 0)]
    return points


def vb_wave(final=0.85):
    """vb 10 mV high at 1 ns after each edge, falling linearly to its final value 10 ns later."""
    points = [(0, 0)]
    for edge in EDGES:
        points += [(edge - 0.05, 0), (edge + 1, final + 0.01), (edge + 11, final)]
        if edge < 300:
            points += [(200.45, final), (200.55, 0)]
    return points


def wake_deck(currents, en=None, fc=None):
    """A stand-in core with the bench's probe names, driven by sources, and the bench's own control block."""
    en = en or logic(EDGES, (200.5, 600))
    fc = fc or logic([e + 0.1 for e in EDGES], [e + c for e, c in zip(EDGES, CHARGE)])
    blocks = {}
    for (block, name), wave in zip(CURRENTS, currents):
        blocks.setdefault(block, []).append(f"i{name} 0 n{name} {pwl(wave)}\n{name} n{name} 0 1n")
    lines = ["synthetic wake waveforms"]
    for block, body in blocks.items():
        lines += [f".subckt fake{block}", *body, f".ends fake{block}"]
    lines += [".subckt fakecore", *[f"{b} fake{b}" for b in blocks], f"vvb vb 0 {pwl(vb_wave())}", ".ends fakecore",
              "xcore fakecore", f"ven en 0 {pwl(en)}", f"vfc fc 0 {pwl(fc)}"]
    kept = [line for line in WAKE.splitlines() if re.match(r"^\.(param|csparam|save)\b", line)]
    assert any(line.startswith(".csparam") for line in kept), "no .csparam line"
    lines += [*kept, control_block(WAKE), ".end"]
    return "\n".join(lines) + "\n"


def run_wake(tmp_path, currents, **waves):
    log = spice.run(wake_deck(currents, **waves), tmp_path, "wake")
    return [float(x) for x in re.findall(r"^settle_ns = ([-+0-9.eE]+)$", log, re.M)], log


def slow_one(first, second, fast=(1.0, 1.0)):
    """Eight currents of unequal size and sign; current first is slow in segment 1, second in segment 2."""
    currents = []
    for k in range(8):
        size = (3e-3, -3e-3, 8e-3, -8e-3, 16e-3, -16e-3, 15e-3, -17e-3)[k]
        hold = (6.0 if k == first else fast[0], 3.0 if k == second else fast[1])
        currents.append(rising((size, size), hold, (-0.1, -0.1)))
    return currents


@pytest.mark.parametrize("first, second", [(0, 7), (7, 0), (2, 5)])
def test_settle_picks_the_slowest_current(tmp_path, first, second):
    settle, _ = run_wake(tmp_path, slow_one(first, second))
    # 10% low, ramping to final over 1 ns: 5% is crossed 0.5 ns into the ramp
    assert settle == pytest.approx([6.5, 3.5], abs=0.03)


def test_settle_counts_an_overshoot_by_its_last_exit(tmp_path):
    currents = slow_one(0, 0, fast=(1.0, 1.0))
    # a negative current 20% above its size, back to final over 1 ns from 8 ns: 1.05 is crossed at 0.75 ns
    currents[5] = rising((-16e-3, -16e-3), (8.0, 2.0), (0.2, 0.2))
    settle, _ = run_wake(tmp_path, currents)
    assert settle == pytest.approx([8.75, 3.5], abs=0.03)


def test_settle_takes_the_last_exit_from_the_band(tmp_path):
    currents = slow_one(2, 0)
    # in the band at once, then out from 4.125 to 5.875 ns after the first edge
    size, (first, second) = 8e-3, EDGES
    currents[2] = [(0, 0), (first - 0.05, 0), (first + 0.05, size), (first + 4, size), (first + 4.5, 0.8 * size),
                   (first + 5.5, 0.8 * size), (first + 6, size), (200.45, size), (200.55, 0),
                   (second - 0.05, 0), (second + 0.05, size)]
    settle, _ = run_wake(tmp_path, currents)
    assert settle == pytest.approx([5.875, 3.5], abs=0.03)


def test_fast_charge_and_vb_figures(tmp_path):
    _, log = run_wake(tmp_path, slow_one(0, 0))
    values = {name: [float(x) for x in re.findall(rf"^{name} = ([-+0-9.eE]+)$", log, re.M)]
              for name in ("fc_ns", "vb_settle_ns", "vb_release_mv")}
    assert values["fc_ns"] == pytest.approx(list(CHARGE), abs=0.01)
    # 10 mV falling to 0 over 10 ns crosses 2 mV 8 ns after it started, 9 ns after the edge
    assert values["vb_settle_ns"] == pytest.approx([9.0, 9.0], abs=0.03)
    # at release after 15 ns vb has settled, after 10.3 ns it is still 0.7 mV high
    assert values["vb_release_mv"] == pytest.approx([0.0, 0.7], abs=0.02)


def test_missing_enable_edge_fails(tmp_path):
    en = logic(EDGES[:1], (200.5,))
    with pytest.raises(spice.SimulationError):
        run_wake(tmp_path, slow_one(0, 0), en=en)


def test_dead_current_fails(tmp_path):
    currents = slow_one(0, 0)
    currents[3] = [(0, 0), (500, 0)]
    with pytest.raises(spice.SimulationError):
        run_wake(tmp_path, currents)


def sleep_deck(load):
    keep = [line for line in SLEEP.splitlines() if re.match(r"^\.(tran|meas|save|option)\b", line)]
    assert any(line.startswith(".meas") for line in keep), "no measure in the sleep bench"
    return "\n".join(["synthetic sleep current", "vcc vcc 0 1.26", load, *keep, ".end"]) + "\n"


def test_sleep_current_is_the_mean_after_settling(tmp_path):
    # 5 uA for the first 0.5 us, then 123 nA and 77 nA in turn over the window
    load = "iload vcc 0 pwl(0 5u 0.5u 5u 0.51u 123n 1.5u 123n 1.5001u 77n)"
    log = spice.run(sleep_deck(load), tmp_path, "sleep")
    assert spice.values(log)["irf_ua"] == pytest.approx(0.100, rel=2e-3)


def test_sleep_current_without_supply_fails(tmp_path):
    deck = sleep_deck("iload vdd 0 100n\nrdd vdd 0 1k").replace("vcc vcc 0 1.26\n", "")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "sleep")
