#!/usr/bin/env python3
"""Figures of the VSWR and overdrive benches from the windows that their decks write."""

import importlib.util
import os
import sys
from pathlib import Path

_found = importlib.util.spec_from_file_location("output_post", Path(__file__).resolve().parent / "output_post.py")
output = importlib.util.module_from_spec(_found)
_found.loader.exec_module(output)

MeasureError = output.MeasureError
FREQUENCY = output.FREQUENCY
PERIODS = output.PERIODS

# Rth Cth of the npn13G2's self-heating, the least spacing of the two settling windows
THERMAL_SPACING = 5.5e-9
# A side's three device probes must add up to its feed winding's DC current. The npn13G2's
# [ic] reads 0.3% high with a Vce trough of 0.24 V and up to 1.2% in overdrive at ss_hot, so
# 3% passes that and still fails a missing, doubled or reversed device.
PROBE_TOLERANCE = 0.03

FILES = {"late": "rugged.txt", "early": "rugged_early.txt", "operating": "rugged_op.txt"}


def groups():
    """Nodes of each of the twelve ballasted groups, by figure stem."""
    found = {}
    for unit, port in output.UNITS.items():
        for side in "pn":
            for k in range(1, output.DEVICES + 1):
                found[f"{unit}_{side}{k}"] = {
                    "side": f"{unit}_{side}",
                    "feed": f"v(xcore.{port}{side})",
                    "base": f"v(xcore.x{unit}.b{side}{k})",
                    "collector": f"v(xcore.o{port}{side})",
                    "emitter": f"v(xcore.e{port}{side})",
                    "current": f"ic(xcore.x{unit}.xq{side}{k})",
                }
    return found


def last_periods(table, periods=PERIODS, frequency=FREQUENCY):
    """The last whole periods of a table, as (start, end)."""
    time = output.column(table, "time")
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise MeasureError(f"a window of {periods} periods is longer than the {time[-1] - time[0]:.4g} s written")
    return start, time[-1]


def delivered_power(table, start, stop):
    """60 GHz power into the load, 0.5 Re(V I*) of the fundamentals of its voltage and current."""
    time = output.column(table, "time")
    voltage = output.fundamental(time, output.column(table, "v(rfout)"), start, stop)
    current = output.fundamental(time, output.column(table, "i(lload)"), start, stop)
    power = 0.5 * (voltage * current.conjugate()).real
    if power <= 0:
        raise MeasureError(f"the load takes {power:.4g} W at 60 GHz, so the sign of i(lload) is swapped")
    return power


def rugged_figures(late, early, operating):
    """Figures from the late and early windows and the undriven operating point."""
    start, end = last_periods(late)
    early_start, early_end = last_periods(early)
    if start - early_end < THERMAL_SPACING:
        raise MeasureError(f"the windows are {start - early_end:.4g} s apart, under the {THERMAL_SPACING:g} s of the thermal time constant")
    time = output.column(late, "time")
    early_time = output.column(early, "time")
    figures = {}

    # output, supply
    power = delivered_power(late, start, end)
    figures["pout_dbm"] = output.dbm(power)
    figures["pout_mw"] = power * 1e3
    figures["prf_mw"] = output.supply_power(late, start, end) * 1e3

    # base currents and base nodes
    ballast = output.replica_ballast(operating)
    currents = output.base_currents(late, ballast, start, end)
    shifts = []
    for stem, nodes in groups().items():
        figures[f"ib_{stem}_ua"] = currents[stem]
        shift = (output.mean(time, output.column(late, nodes["base"]), start, end) - output.column(operating, nodes["base"])[0]) * 1e3
        figures[f"shift_{stem}_mv"] = shift
        shifts.append(abs(shift))
    figures["ib_min_ua"] = min(currents.values())
    figures["base_shift_mv"] = max(shifts)
    vb = output.mean(time, output.column(late, "v(xcore.vb)"), start, end)
    figures["vb_shift_mv"] = (vb - output.column(operating, "v(xcore.vb)")[0]) * 1e3

    # device voltages
    peaks_vce, peaks_vcb, least_vce = [], [], []
    for stem, nodes in groups().items():
        collector = output.column(late, nodes["collector"])
        vce = collector - output.column(late, nodes["emitter"])
        figures[f"vce_{stem}_v"] = output.peak(time, vce, start, end)
        figures[f"vcb_{stem}_v"] = output.peak(time, collector - output.column(late, nodes["base"]), start, end)
        peaks_vce.append(figures[f"vce_{stem}_v"])
        peaks_vcb.append(figures[f"vcb_{stem}_v"])
        least_vce.append(output.trough(time, vce, start, end))
    figures["vce_peak_v"] = max(peaks_vce)
    figures["vcb_peak_v"] = max(peaks_vcb)
    figures["vce_least_v"] = min(least_vce)

    # device currents, checked against each side's feed winding
    sides = output.sides()
    totals = {}
    for stem, nodes in groups().items():
        current = output.mean(time, output.column(late, nodes["current"]), start, end)
        figures[f"ic_{stem}_ma"] = current * 1e3
        totals[nodes["side"]] = totals.get(nodes["side"], 0.0) + current
    # The probes only split the side's current. Each device gets its share of the winding's
    # exact DC current, because the model's [ic] reads up to about 1.2% high in saturation.
    for side, total in totals.items():
        winding = abs(output.mean(time, output.column(late, sides[side]), start, end))
        if abs(total - winding) > PROBE_TOLERANCE * winding:
            raise MeasureError(f"the devices of {side} carry {total * 1e3:.4g} mA against {winding * 1e3:.4g} mA in its feed winding")
        for stem, nodes in groups().items():
            if nodes["side"] == side:
                figures[f"ic_{stem}_ma"] *= winding / total
        figures[f"ic_{side}_ma"] = winding * 1e3
    figures["ic_max_ma"] = max(figures[f"ic_{stem}_ma"] for stem in groups())

    # settling between the two windows
    early_power = delivered_power(early, early_start, early_end)
    figures["settle_db"] = figures["pout_dbm"] - output.dbm(early_power)
    early_vb = output.mean(early_time, output.column(early, "v(xcore.vb)"), early_start, early_end)
    figures["settle_vb_mv"] = (vb - early_vb) * 1e3
    figures["settle_ib_ua"] = figures["ib_min_ua"] - min(output.base_currents(early, ballast, early_start, early_end).values())

    figures["beyond_fit"] = output.beyond_fit(figures["vce_peak_v"], figures["vce_least_v"])
    return figures


def read(folder):
    folder = Path(folder)
    return (output.read_table(folder / FILES["late"]), output.read_table(folder / FILES["early"]),
            output.read_table(folder / FILES["operating"], waveform=False))


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = rugged_figures(*read(folder))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in output.fit_notes(figures):
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
