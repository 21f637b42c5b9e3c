#!/usr/bin/env python3
"""Figures of the power and PAE benches from the waveforms that their decks write."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

FREQUENCY = 60e9
PERIODS = 20
# Vce range of the output fit of the npn13G2 model card, SPICE-Parameter HBT-Transistor (nom.)
FITTED_VCE = (0.4, 2.0)
# Must equal the current of irep in benches/power.sp.
REPLICA_CURRENT = 20e-6
# The reference's power is charged to a 1.2 V bias supply at every corner, not to vcc.
BIAS_SUPPLY = 1.2
REFERENCE = "i(vreference)"

# power-unit instances with their port names, and the windings that feed the
# pre-driver and driver collectors, in the two-way's core and the four-way's
UNITS = {"pua": "a", "pub": "b"}
FEEDS = {"pre": "xinter", "drv": "xsplit"}
UNITS4 = {"pua1": "a1", "pub1": "b1", "pua2": "a2", "pub2": "b2"}
FEEDS4 = {"pre1": "xinter1", "drv1": "xsplit1", "pre2": "xinter2", "drv2": "xsplit2"}

# ballasted groups a side, as the power unit's netlist has them
DEVICES = len(re.findall(r"(?m)^XRp\d+ ", (Path(__file__).resolve().parent.parent / "netlist" / "pu.spice").read_text()))

# Undriven DC collector current of each side at tt in mA, from the power bench's
# operating point (signoff sim, tt, drawn blocks extracted, netlist of this revision). They
# follow the netlist, so take them again whenever a stage's bias or size changes.
NOMINAL_MA = {
    "pua_p": 12.500, "pua_n": 12.500, "pub_p": 12.500, "pub_n": 12.500,
    "pre_p": 2.940, "pre_n": 2.940, "drv_p": 6.295, "drv_n": 6.295,
}
# The four-way's chains, each side as the two-way's, from its own power bench at tt
# (signoff sim, drawn blocks extracted). The pre-driver's smaller emitter coil has less
# DC resistance, so its current is 3% above the two-way's.
NOMINAL4_MA = {
    "pua_p": 12.498, "pua_n": 12.498, "pub_p": 12.498, "pub_n": 12.498,
    "pre_p": 3.0385, "pre_n": 3.0385, "drv_p": 6.2941, "drv_n": 6.2941,
}
NOMINAL_KELVIN = 300.15


class MeasureError(RuntimeError):
    pass


def read_table(path, waveform=True):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.
    An operating point (waveform false) is one row, whose first column is no time."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if waveform and len(lines) < 3 or not waveform and len(lines) != 2:
        raise MeasureError(f"{path} holds no {'waveform' if waveform else 'operating point'}")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if data.shape[1] != len(names) or any(len(line) != len(names) for line in lines[1:]):
        raise MeasureError(f"{path} has rows that do not match its header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    if waveform and (names[0] != "time" or np.any(np.diff(data[:, 0]) <= 0)):
        raise MeasureError(f"{path} has no rising time axis")
    return {name: data[:, k] for k, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"the waveform {name} was not written")
    return table[name]


def windows(table, frequency=FREQUENCY, periods=PERIODS):
    """The last two windows of whole periods, as (start, middle, end)."""
    time = column(table, "time")
    end = time[-1]
    start = end - 2 * periods / frequency
    if start < time[0]:
        raise MeasureError("the run is shorter than two windows")
    return start, end - periods / frequency, end


def _clip(time, values, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, values)


def mean(time, values, start, stop):
    grid, samples = _clip(time, values, start, stop)
    return np.trapezoid(samples, grid) / (stop - start)


def peak(time, values, start, stop):
    return float(np.max(_clip(time, values, start, stop)[1]))


def trough(time, values, start, stop):
    return float(np.min(_clip(time, values, start, stop)[1]))


def beyond_fit(vce_peak, vce_least):
    """1 where the swing leaves the model card's fitted Vce range at either end, else 0."""
    low, high = FITTED_VCE
    return float(vce_peak > high or vce_least < low)


def fit_notes(figures):
    """One note for each end of the fitted range that the swing leaves."""
    low, high = FITTED_VCE
    card = f"the fitted range of the model card SPICE-Parameter HBT-Transistor (nom.), Vce {low} to {high} V"
    notes = []
    if figures["vce_peak_v"] > high:
        notes.append(f"note: the peak Vce of {figures['vce_peak_v']:.3f} V lies above {card}, "
                     "so every figure of this case is an extrapolation")
    if figures["vce_least_v"] < low:
        notes.append(f"note: the least Vce of {figures['vce_least_v']:.3f} V lies below {card}, "
                     "so every figure of this case is an extrapolation")
    return notes


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"a power of {watts:g} W has no level in dBm")
    return 10 * math.log10(watts / 1e-3)


def fundamental(time, values, start, stop, frequency=FREQUENCY):
    """Complex amplitude of the component at frequency, by a DFT over whole periods."""
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"a window of {periods:.6g} periods is not a whole number of periods")
    grid, samples = _clip(time, values, start, stop)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return 2 * np.trapezoid(samples * phasor, grid) / (stop - start)


def output_power(table, start, stop, load=50.0):
    """Power of the 60 GHz component alone, so harmonics are left out."""
    time = column(table, "time")
    return abs(fundamental(time, column(table, "v(rfout)"), start, stop)) ** 2 / (2 * load)


def supply_power(table, start, stop):
    time = column(table, "time")
    return mean(time, -column(table, "i(vcc)") * column(table, "v(vcc)"), start, stop)


def reference_current(table, start, stop):
    """Mean current of the bench reference into iref, read in its series source."""
    current = mean(column(table, "time"), column(table, REFERENCE), start, stop)
    if current <= 0:
        raise MeasureError(f"the bench reference reads {current:g} A, so it is off or reversed")
    return current


def replica_ballast(operating):
    """Resistance of a power-unit ballast, read from the replica at the operating point."""
    ballast = column(operating, "v(rep)")[0] / REPLICA_CURRENT
    if ballast <= 0:
        raise MeasureError("the replica ballast reads no resistance")
    return ballast


def base_currents(table, ballast, start, stop, units=UNITS):
    """DC base current in uA of each ballasted group (pua_p1 and so on), from the drop across its ballast."""
    time = column(table, "time")
    found = {}
    for unit, port in units.items():
        for side in "pn":
            feed = column(table, f"v(xcore.{port}{side})")
            for k in range(1, DEVICES + 1):
                drop = feed - column(table, f"v(xcore.x{unit}.b{side}{k})")
                found[f"{unit}_{side}{k}"] = mean(time, drop, start, stop) / ballast * 1e6
    return found


def sides(units=UNITS, feeds=FEEDS):
    """Figure stem and feed-winding current of each stage side."""
    found = {}
    for unit, port in units.items():
        found[f"{unit}_p"] = f"i(l.xcore.xbalun.l{port}p1)"
        found[f"{unit}_n"] = f"i(l.xcore.xbalun.l{port}p2)"
    for stage, instance in feeds.items():
        found[f"{stage}_p"] = f"i(l.xcore.{instance}.lp1)"
        found[f"{stage}_n"] = f"i(l.xcore.{instance}.lp2)"
    return found


def reference_scale(temperature):
    """The bench reference's law, proportional to absolute temperature, against tt."""
    kelvin = temperature + 273.15
    if kelvin <= 0:
        raise MeasureError(f"{temperature:g} C is below absolute zero")
    return kelvin / NOMINAL_KELVIN


def chain_nominal(stems, nominal=NOMINAL_MA):
    """Each side's tt current from a table by stage side. A four-way chain's side takes its
    stage's value (pua1_p takes pua_p's), and a two-way side its own."""
    found = {}
    for stem in stems:
        key = re.sub(r"\d(?=_[pn]$)", "", stem)
        if key not in nominal:
            raise MeasureError(f"no nominal current is set for {stem}")
        found[stem] = nominal[key]
    return found


def mirror_deviation(undriven, temperature, nominal=NOMINAL_MA):
    """Worst relative deviation in percent of each side's undriven current (mA) from
    its tt value scaled by the reference's law."""
    scale = reference_scale(temperature)
    worst = None
    for stem, expected in nominal.items():
        if expected <= 0:
            raise MeasureError(f"no nominal current is set for {stem}")
        if stem not in undriven:
            raise MeasureError(f"the undriven current of {stem} is missing")
        deviation = abs(undriven[stem] / (expected * scale) - 1) * 100
        worst = deviation if worst is None else max(worst, deviation)
    return worst


def corner_temperature(environment=os.environ):
    text = environment.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set, so the corner temperature is unknown")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is not a number: {text!r}") from None


def power_figures(table, operating, temperature, units=UNITS, feeds=FEEDS, nominal=NOMINAL_MA):
    """Figures from the driven waveforms, the undriven operating point and the
    corner temperature in C, for the core whose units, feeds and tt currents are given."""
    stages = sides(units, feeds)
    start, middle, end = windows(table)
    time = column(table, "time")
    figures = {}

    early, late = output_power(table, start, middle), output_power(table, middle, end)
    figures["pout_dbm"] = dbm(late)
    figures["settle_db"] = dbm(late) - dbm(early)
    figures["prf_mw"] = supply_power(table, middle, end) * 1e3
    figures["iref_ma"] = reference_current(table, middle, end) * 1e3
    figures["ptotal_mw"] = figures["prf_mw"] + BIAS_SUPPLY * figures["iref_ma"]

    # collector-emitter swing, one side of a unit at a time
    peaks, troughs = [], []
    for port in units.values():
        for side in "pn":
            vce = column(table, f"v(xcore.o{port}{side})") - column(table, f"v(xcore.e{port}{side})")
            peaks.append(peak(time, vce, middle, end))
            troughs.append(trough(time, vce, middle, end))
    figures["vce_peak_v"] = max(peaks)
    figures["vce_least_v"] = min(troughs)
    figures["beyond_fit"] = beyond_fit(figures["vce_peak_v"], figures["vce_least_v"])

    # collector currents, driven against undriven
    shifts = []
    for stem, name in stages.items():
        driven = abs(mean(time, column(table, name), middle, end))
        undriven = abs(column(operating, name)[0])
        if undriven <= 0:
            raise MeasureError(f"{name} carries no current at the operating point")
        figures[f"ic_{stem}_ma"] = driven * 1e3
        figures[f"ic0_{stem}_ma"] = undriven * 1e3
        shifts.append(abs(driven - undriven) / undriven * 100)
    figures["ic_shift_pct"] = max(shifts)
    figures["mirror_pct"] = mirror_deviation({stem: figures[f"ic0_{stem}_ma"] for stem in stages}, temperature,
                                             chain_nominal(stages, nominal))

    # base currents from the drop across each ballast
    bases = base_currents(table, replica_ballast(operating), middle, end, units)
    for stem, current in bases.items():
        figures[f"ib_{stem}_ua"] = current
    figures["ib_min_ua"] = min(bases.values())
    return figures


LEVEL_FILE = re.compile(r"^pae_(-?\d+(?:\.\d+)?)\.txt$")


def tag(level):
    text = f"{abs(level):g}".replace(".", "p")
    return ("m" if level < 0 else "p" if level > 0 else "") + text


def pae_figures(tables):
    """Figures from {available input power in dBm: table}."""
    if not tables:
        raise MeasureError("no input level was run")
    figures, efficiencies = {}, []
    for level in sorted(tables):
        table = tables[level]
        start, middle, end = windows(table)
        pout = output_power(table, middle, end)
        pdc = supply_power(table, middle, end)
        if pdc <= 0:
            raise MeasureError(f"the supply delivers no power at {level:g} dBm")
        pin = 1e-3 * 10 ** (level / 10)
        efficiency = (pout - pin) / pdc * 100
        figures[f"pout_{tag(level)}_dbm"] = dbm(pout)
        figures[f"settle_{tag(level)}_db"] = dbm(pout) - dbm(output_power(table, start, middle))
        figures[f"pae_{tag(level)}_pct"] = efficiency
        efficiencies.append(efficiency)
    figures["peak_pct"] = max(efficiencies)
    return figures


def pae_tables(folder):
    found = {}
    for path in Path(folder).iterdir():
        match = LEVEL_FILE.match(path.name)
        if match:
            found[float(match[1])] = read_table(path)
    return found


def main(argv):
    if len(argv) < 2 or argv[1] not in ("power", "power4", "pae"):
        print("usage: output_post.py power|power4|pae [folder]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
    topology = (UNITS4, FEEDS4, NOMINAL4_MA) if argv[1] == "power4" else (UNITS, FEEDS, NOMINAL_MA)
    try:
        if argv[1] != "pae":
            figures = power_figures(read_table(folder / "power.txt"), read_table(folder / "power_op.txt", False),
                                    corner_temperature(), *topology)
        else:
            figures = pae_figures(pae_tables(folder))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if argv[1] != "pae":
        for note in fit_notes(figures):
            print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
