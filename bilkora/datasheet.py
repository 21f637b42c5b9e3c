"""Plots of the datasheet, from the two-way and four-way amplifiers with their four drawn blocks extracted."""

import argparse
import csv
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bilkora import envelope, spice  # noqa: E402

CORNERS = tuple(spice.corners())
DRIVE_CORNERS = ("tt", "ss_hot", "ff_cold")
LEVELS = (-20, -16, -12, -8, -4, -2, 0, 2, 4, 6)
SLEEP_CORNER = "ff_hot"
SLEEP_TEMPERATURES = (-20, 1, 22, 43, 64, 85)
SLEEP_LIMIT_UA = 1.0

PLOTS = spice.ROOT / "doc" / "plots"
BUILD = spice.ROOT / "build" / "datasheet"
NETLIST = BUILD / "netlist"
VALUES = spice.ROOT / "build" / "signoff" / "bilkora" / "spec" / "values.csv"
GDS = spice.ROOT / "build" / "gds"

WORKERS = 3
# mismatch samples of the rows gain_mismatch and pout_samples in signoff/bilkora.toml
SAMPLES = 10
SIZE = (6, 3.6)
DPI = 100
COLOURS = dict(zip(CORNERS, plt.rcParams["axes.prop_cycle"].by_key()["color"]))

# first wake segment of benches/wake.sp, judged against its value at 200 ns
WAKE_SETTLED = 200e-9
WAKE_WINDOW = (-2e-9, 30e-9)
WAKE_BAND = 0.05

# Only these netlists have the drawn blocks extracted. A run with --schematic is refused.
EXTRACTED = {"configured", "layout"}
SAMPLE_PLACE = re.compile(r"^(\w+) sample (\d+)$")


class DatasheetError(RuntimeError):
    pass


def replace_once(text, old, new, bench):
    count = text.count(old)
    if count != 1:
        raise DatasheetError(f"benches/{bench}.sp holds {old!r} {count} times, expected once")
    return text.replace(old, new)


def fresh(name):
    folder = BUILD / name
    shutil.rmtree(folder, ignore_errors=True)
    return folder


# gain

def gain(corner, bench="sp"):
    folder = fresh(f"{bench}_{corner}")
    text = replace_once(spice.bench_deck(bench, corner, NETLIST), "sp lin 120 1e9 120e9",
                        "sp lin 120 1e9 120e9\nwrdata s21.dat s_2_1", bench)
    spice.run(text, folder, "sp")
    data = np.loadtxt(folder / "s21.dat")
    return data[:, 0], 20 * np.log10(np.hypot(data[:, 1], data[:, 2]))


def band_figures(frequency, decibels, centre=60e9, band=(57e9, 64e9)):
    """Gain at the centre and least gain in the band, in dB."""
    frequency = np.asarray(frequency, float)
    decibels = np.asarray(decibels, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(decibels)):
        raise DatasheetError("the gain curve has no rising frequency axis or holds values that are not finite")
    if not frequency[0] <= band[0] <= centre <= band[1] <= frequency[-1]:
        raise DatasheetError("the gain curve does not cover the band")
    inside = (frequency > band[0]) & (frequency < band[1])
    edges = np.interp(band, frequency, decibels)
    return float(np.interp(centre, frequency, decibels)), float(min(edges.min(), decibels[inside].min(initial=np.inf)))


# drive

def model_curves(corner, levels, values=VALUES):
    """Output power (dBm) and PAE (%) of the envelope model at each available input level (dBm),
    with the parameters that the signoff run beside values fitted at corner."""
    card = Path(values).parent / "model" / corner / f"bilkora_{corner}.model"
    if not card.is_file():
        raise DatasheetError(f"{card} is missing, so run signoff run signoff/bilkora.toml first")
    text = card.read_text()
    name = re.match(r"\.model\s+(\S+)\s+bilkora_pa\s", text)
    vlogic = re.search(r"\bvlogic=(\S+)", text)
    if not name or not vlogic:
        raise DatasheetError(f"{card} is not a model card of bilkora_pa")
    vdd = spice.corners()[corner]["vdd"]
    levels = np.asarray(levels, float)
    _, out, drawn, _ = envelope.model_runs(fresh(f"model_{corner}"), text, name[1], vdd, float(vlogic[1]), levels)
    pout = envelope.dbm(out)
    pae = (10 ** (pout / 10) - 10 ** (levels / 10)) * 1e-3 / (vdd * drawn) * 100
    return pout, pae


def checked_model(curves, levels):
    """The model's pout and PAE as arrays matched to levels, or None."""
    if curves is None:
        return None
    try:
        pout, pae = (np.asarray(curve, float) for curve in curves)
    except (TypeError, ValueError):
        raise DatasheetError("the envelope model gave no pair of pout and PAE curves") from None
    if pout.shape != (len(levels),) or pae.shape != (len(levels),):
        raise DatasheetError(f"the envelope model gave curves of {pout.shape} and {pae.shape}, not {len(levels)} levels")
    if not (np.all(np.isfinite(pout)) and np.all(np.isfinite(pae))):
        raise DatasheetError("the envelope model gave values that are not finite")
    return pout, pae


def pae_deck(corner, bench="pae"):
    return envelope.drive_deck(corner, NETLIST, None, LEVELS, bench)


def drive(corner, bench="pae"):
    folder = fresh(f"{bench}_{corner}")
    spice.run(pae_deck(corner, bench), folder, "pae")
    post = spice.output_post()
    tables = post.pae_tables(folder)
    if sorted(tables) != sorted(LEVELS):
        raise DatasheetError(f"{folder} holds levels {sorted(tables)}, not {list(LEVELS)}")
    figures = post.pae_figures(tables)
    levels = np.array(sorted(tables))
    pout = np.array([figures[f"pout_{post.tag(level)}_dbm"] for level in levels])
    pae = np.array([figures[f"pae_{post.tag(level)}_pct"] for level in levels])
    return levels, pout, pae


def compression_point(levels, pout, drop=1.0):
    """Available input power (dBm) at which the gain has fallen by drop dB from that of the
    lowest level, interpolated, or None if it never does."""
    levels = np.asarray(levels, float)
    pout = np.asarray(pout, float)
    if levels.size < 2 or levels.shape != pout.shape or np.any(np.diff(levels) <= 0):
        raise DatasheetError("the drive sweep needs two or more rising levels, each with its output")
    if not np.all(np.isfinite(pout)):
        raise DatasheetError("the drive sweep holds outputs that are not finite")
    loss = (pout[0] - levels[0]) - (pout - levels)
    beyond = np.flatnonzero(loss >= drop)
    if beyond.size == 0:
        return None
    k = beyond[0]
    return float(np.interp(drop, loss[k - 1:k + 1], levels[k - 1:k + 1]))


# wake-up

def wake_deck(root=spice.ROOT):
    currents = " ".join(spice.output_post().sides().values())
    text = spice.bench_deck("wake", "tt", NETLIST)
    text = replace_once(text, "aout [dfc dpd] [fclogic pdlogic] toanalog",
                        "aout [dfc dpd dready] [fclogic pdlogic readylogic] toanalog", "wake")
    text = replace_once(text, "xbufpd pdlogic pd vlogic 0 outbuf\n",
                        "xbufpd pdlogic pd vlogic 0 outbuf\nxbufready readylogic ready vlogic 0 outbuf\n", "wake")
    text = replace_once(text, ".save v(en) v(fc) v(xcore.vb)\n", ".save v(en) v(fc) v(ready) v(xcore.vb)\n", "wake")
    text = replace_once(text, "tran 10p 500n 0 20p\n",
                        "tran 10p 500n 0 20p\nset wr_singlescale\nset wr_vecnames\n"
                        f"wrdata wake.txt v(en) v(fc) v(ready) v(xcore.vb) {currents}\n", "wake")
    text = text.replace("$ROOT", str(root))
    programs = re.findall(r'sim_args=\["([^"]+)"\]', text)
    if not programs:
        raise DatasheetError("the wake deck runs no sequencer")
    for program in programs:
        if not Path(program).is_file():
            raise DatasheetError(f"{program} is missing, run make rtl first")
    return text


def wake():
    folder = fresh("wake_tt")
    log = spice.run(wake_deck(), folder, "wake")
    table = spice.output_post().read_table(folder / "wake.txt")
    return table, {name: segment_values(log, name)[0] for name in ("settle_ns", "fc_ns", "vb_settle_ns", "vb_release_mv")}


def segment_values(log, name, segments=2):
    """Each wake segment's printed value of name, in order."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
    if len(found) != segments:
        raise DatasheetError(f"the wake bench printed {name} {len(found)} times, not once for each of {segments} segments")
    try:
        return [float(text) for text in found]
    except ValueError:
        raise DatasheetError(f"the wake bench printed {name} as {found}, not as numbers") from None


def rising_edge(time, values, level):
    """Time of the first rising crossing of level, interpolated."""
    above = np.asarray(values) >= level
    found = np.flatnonzero(~above[:-1] & above[1:])
    if found.size == 0:
        raise DatasheetError(f"no rising crossing of {level:g}")
    k = found[0]
    return float(np.interp(level, values[k:k + 2], time[k:k + 2]))


def normalised(time, values, at, floor=1e-6):
    """values divided by their own value at time at, which keeps the sign of a current that is
    negative by its probe's direction."""
    if not time[0] <= at <= time[-1]:
        raise DatasheetError(f"{at:g} s lies outside the run")
    settled = float(np.interp(at, time, values))
    if not np.isfinite(settled) or abs(settled) < floor:
        raise DatasheetError(f"the settled value {settled:g} is too small to normalise by")
    return np.asarray(values) / settled


def settle_time(time, curves, band=WAKE_BAND):
    """Last time at which any normalised curve leaves the band about 1, interpolated."""
    deviation = np.max([np.abs(np.asarray(curve) - 1) for curve in curves], axis=0)
    outside = np.flatnonzero(deviation > band)
    if outside.size == 0:
        raise DatasheetError("the curves never leave the band, so there is no edge to settle from")
    k = outside[-1]
    if k == len(time) - 1:
        raise DatasheetError("the curves are still outside the band at the end")
    return float(np.interp(band, deviation[k:k + 2][::-1], time[k:k + 2][::-1]))


# sleep

def sleep(temperature):
    corner = dict(spice.corners()[SLEEP_CORNER], temp=temperature)
    folder = fresh(f"sleep_{spice.output_post().tag(temperature)}")
    log = spice.run(spice.bench_deck("sleep", corner, NETLIST), folder, "sleep")
    found = spice.values(log)
    if "irf_ua" not in found:
        raise DatasheetError(f"the sleep bench printed no irf_ua in {folder}")
    return found["irf_ua"]


# mismatch

def mismatch(row, count, values=VALUES, corner="tt"):
    """The count mismatch samples of a row at corner from a signoff run's values.csv, in sample order."""
    path = Path(values)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so run signoff run signoff/bilkora.toml first")
    samples = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where, value and netlist columns")
        for line in reader:
            sample = SAMPLE_PLACE.match(line["where"] or "")
            if line["row"] != row or not sample or sample[1] != corner:
                continue
            if line["netlist"] not in EXTRACTED:
                raise DatasheetError(f"{path} has {row} at {line['where']} on the {line['netlist']} netlist")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                value = float("nan")
            if not np.isfinite(value):
                raise DatasheetError(f"{path} has {row} at {line['where']} as {line['value']!r}")
            if samples.setdefault(int(sample[2]), value) != value:
                raise DatasheetError(f"{path} has two values of {row} at {corner} sample {sample[2]}")
    if sorted(samples) != list(range(1, count + 1)):
        raise DatasheetError(f"{path} holds samples {sorted(samples)} of {row} at {corner}, not 1 to {count}, "
                             "so run signoff run signoff/bilkora.toml again")
    return np.array([samples[number] for number in sorted(samples)])


# plots

def shown(path):
    path = Path(path).resolve()
    return path.relative_to(spice.ROOT) if path.is_relative_to(spice.ROOT) else path


def suffix(version):
    """four-way gives _four_way, and the two-way's plots keep their plain names."""
    return "_" + version.replace("-", "_") if version else ""


def save(figure, name):
    figure.tight_layout()
    figure.savefig(PLOTS / name, dpi=DPI)
    plt.close(figure)


def plot_gain(curves, version=""):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (frequency, decibels) in curves.items():
        axis.plot(frequency / 1e9, decibels, color=COLOURS[corner], label=corner)
    axis.axvspan(57, 64, color="0.9")
    axis.axhline(12, color="k", linewidth=0.8, linestyle="--")
    axis.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", xlim=(1, 120), ylim=(-30, 25),
             title=f"{(version + ' small-signal gain' if version else 'small-signal gain').capitalize()}, "
                   "active blocks extracted, sp bench")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, f"gain_corners{suffix(version)}.png")

    print(f"{version + ' ' if version else ''}gain (sp bench, active blocks extracted):")
    for corner, curve in curves.items():
        centre, least = band_figures(*curve)
        print(f"  {corner}: {centre:.2f} dB at 60 GHz, least {least:.2f} dB from 57 to 64 GHz")


def plot_drive(sweeps, values=VALUES, version="", output_limit=10):
    """Drive sweeps with the envelope model beside them; values None leaves the model out."""
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    modelled = False
    for corner, (levels, pout, pae) in sweeps.items():
        colour = COLOURS[corner]
        left.plot(levels, pout, "o-", color=colour, markersize=3, label=corner)
        right.plot(levels, pae, "o-", color=colour, markersize=3, label=corner)
        model = None if values is None else checked_model(model_curves(corner, levels, values), levels)
        if model is not None:
            modelled = True
            left.plot(levels, model[0], "--", color=colour)
            right.plot(levels, model[1], "--", color=colour)
    left.axhline(output_limit, color="k", linewidth=0.8, linestyle="--")
    left.axvline(0, color="0.6", linewidth=0.8)
    right.axhline(10, color="k", linewidth=0.8, linestyle="--")
    left.set(xlabel="available input power (dBm)", ylabel="output power (dBm)")
    right.set(xlabel="available input power (dBm)", ylabel="PAE (%)")
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    left.legend(fontsize=8, title="dashed: envelope model" if modelled else None, title_fontsize=7)
    figure.suptitle(f"{version + ', ' if version else ''}60 GHz drive, active blocks extracted, pae bench (4 ns a level)",
                    fontsize=10)
    save(figure, f"drive_corners{suffix(version)}.png")

    print(f"{version + ' ' if version else ''}drive (pae bench, active blocks extracted, 4 ns a level):")
    for corner, (levels, pout, pae) in sweeps.items():
        compression = compression_point(levels, pout)
        at_zero = pout[list(levels).index(0)]
        best = int(np.argmax(pae))
        print(f"  {corner}: {pout[0] - levels[0]:.2f} dB gain at {levels[0]:+.0f} dBm, {at_zero:.2f} dBm out at 0 dBm, "
              f"{pout[-1]:.2f} dBm at {levels[-1]:+.0f} dBm, peak PAE {pae[best]:.1f} % at {levels[best]:+.0f} dBm, "
              + ("1 dB compression beyond the sweep" if compression is None
                 else f"1 dB compression at {compression:+.1f} dBm in"))


def plot_wake(table, figures):
    vlogic = spice.corners()["tt"]["params"]["vlogic"]
    time = table["time"]
    edge = rising_edge(time, table["v(en)"], vlogic / 2)
    if not edge < WAKE_SETTLED <= time[-1]:
        raise DatasheetError("the first en edge does not fall inside the first wake segment")
    first = slice(0, np.searchsorted(time, WAKE_SETTLED) + 1)
    time = time[first]
    currents = {stem: normalised(time, table[name][first], WAKE_SETTLED)
                for stem, name in spice.output_post().sides().items()}
    settle = settle_time(time, currents.values()) - edge
    vb = table["v(xcore.vb)"][first]
    shown = (time >= edge + WAKE_WINDOW[0]) & (time <= edge + WAKE_WINDOW[1])
    nanoseconds = (time[shown] - edge) * 1e9

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 4.4),
                                                 gridspec_kw={"height_ratios": [1, 1.5, 1]})
    top.plot(nanoseconds, vb[shown], color="k")
    top.set_ylabel("vb (V)", fontsize=8)
    for stem, curve in currents.items():
        middle.plot(nanoseconds, curve[shown], linewidth=0.9, label=stem)
    middle.axhspan(1 - WAKE_BAND, 1 + WAKE_BAND, color="0.88")
    middle.axvline(settle * 1e9, color="k", linewidth=0.8, linestyle="--")
    middle.annotate(f"within 5% at {settle * 1e9:.2f} ns", (settle * 1e9, 0.3), xytext=(4, 0),
                    textcoords="offset points", fontsize=7)
    middle.set_ylabel("Ic / settled", fontsize=8)
    middle.set_ylim(-0.1, 1.6)
    middle.legend(fontsize=6, ncol=4, loc="upper right")
    for offset, name in enumerate(("ready", "fc", "en")):
        bottom.plot(nanoseconds, table[f"v({name})"][first][shown] / vlogic + 1.5 * offset, color="k", linewidth=0.9)
    bottom.set_yticks([0.5, 2.0, 3.5], ["ready", "fc", "en"], fontsize=8)
    bottom.set_xlabel("time from the en edge (ns)")
    bottom.set_xlim(*(value * 1e9 for value in WAKE_WINDOW))
    for axis in (top, middle, bottom):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.suptitle("Wake-up at tt, active blocks extracted, wake bench (count 0)", fontsize=10)
    save(figure, "wake_tt.png")

    print("wake-up at tt (wake bench, active blocks extracted, first segment):")
    print(f"  collector currents within 5% {figures['settle_ns']:.2f} ns after the en edge "
          f"(from the plotted curves {settle * 1e9:.2f} ns)")
    print(f"  fc {figures['fc_ns']:.2f} ns, vb within 2 mV at {figures['vb_settle_ns']:.2f} ns, "
          f"vb {figures['vb_release_mv']:+.2f} mV from settled at the release, settled vb {vb[-1]:.4f} V")


def plot_sleep(currents):
    temperatures = np.array(SLEEP_TEMPERATURES, float)
    nanoamps = np.array(currents) * 1e3
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogy(temperatures, nanoamps, "o-")
    axis.axhline(SLEEP_LIMIT_UA * 1e3, color="k", linewidth=0.8, linestyle="--")
    axis.text(temperatures[0], SLEEP_LIMIT_UA * 1e3 * 0.6, "limit at 85 C", fontsize=8, va="top")
    axis.set(xlabel="temperature (C)", ylabel="RF-supply current (nA)", ylim=(None, 3 * SLEEP_LIMIT_UA * 1e3))
    axis.set_title("Sleep current at ff, 1.26 V, active blocks extracted, sleep bench", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.grid(True, which="minor", linewidth=0.2, color="0.92")
    save(figure, "sleep_ff.png")

    print("sleep current at ff, 1.26 V (sleep bench, active blocks extracted):")
    print("  " + ", ".join(f"{t:+.0f} C {i:.3g} nA" for t, i in zip(temperatures, nanoamps)))


def plot_mismatch(gains, outputs, values=VALUES):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for axis, samples, limit, label in ((left, gains, 12, "gain at 60 GHz (dB)"),
                                        (right, outputs, 10, "output at 0 dBm in (dBm)")):
        numbers = np.arange(1, len(samples) + 1)
        axis.plot(numbers, samples, "o", markersize=4)
        mean, sigma = samples.mean(), samples.std(ddof=1)
        axis.axhline(mean, color="C0", linewidth=0.8)
        axis.axhline(mean - 3 * sigma, color="C0", linewidth=0.8, linestyle=":")
        axis.text(0.02, mean - 3 * sigma, "mean less 3 sigma", transform=axis.get_yaxis_transform(),
                  fontsize=7, va="bottom", color="C0")
        axis.axhline(limit, color="k", linewidth=0.8, linestyle="--")
        axis.set(xlabel="mismatch sample", ylabel=label, xticks=numbers)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Mismatch at tt, active blocks extracted, signoff run (sp and power benches)", fontsize=10)
    save(figure, "mismatch_tt.png")

    print(f"mismatch at tt ({len(gains)} samples, active blocks extracted, signoff run with {shown(values)}):")
    for name, samples, unit in (("gain at 60 GHz", gains, "dB"), ("output at 0 dBm in", outputs, "dBm")):
        mean, sigma = samples.mean(), samples.std(ddof=1)
        print(f"  {name}: {samples.min():.2f} to {samples.max():.2f} {unit}, mean {mean:.2f}, "
              f"sigma {sigma:.3f}, mean less 3 sigma {mean - 3 * sigma:.2f} {unit}")


def plot_layout():
    plot = spice.script(spice.ROOT / "layout" / "plot.py", "layout_plot")
    for block in spice.DRAWN:
        gds = GDS / f"{block}.gds"
        if not gds.is_file():
            raise DatasheetError(f"{gds} is missing, run make layout first")
        plot.main(str(gds), str(PLOTS / f"{block}_layout.png"))
        top = next(cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == block)
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"layout: {block} {x1 - x0:.1f} by {y1 - y0:.1f} um ({shown(gds)})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, default=VALUES, help="spec/values.csv of a signoff run")
    arguments = parser.parse_args(argv)
    values = arguments.values.resolve()

    # Mismatch samples are read first, so a missing signoff run stops us before any simulation.
    gains = mismatch("gain_mismatch", SAMPLES, values)
    outputs = mismatch("pout_samples", SAMPLES, values)

    PLOTS.mkdir(parents=True, exist_ok=True)
    spice.extracted_netlist(NETLIST)

    # longest runs first; the four-way's model is fitted by make four-way-sweep, not here
    with ThreadPoolExecutor(WORKERS) as pool:
        sweeps4 = {corner: pool.submit(drive, corner, "pae4") for corner in DRIVE_CORNERS}
        sweeps = {corner: pool.submit(drive, corner) for corner in DRIVE_CORNERS}
        wakeup = pool.submit(wake)
        curves = {corner: pool.submit(gain, corner) for corner in CORNERS}
        curves4 = {corner: pool.submit(gain, corner, "sp4") for corner in CORNERS}
        currents = [pool.submit(sleep, temperature) for temperature in SLEEP_TEMPERATURES]
        sweeps4 = {corner: job.result() for corner, job in sweeps4.items()}
        sweeps = {corner: job.result() for corner, job in sweeps.items()}
        wakeup = wakeup.result()
        curves = {corner: job.result() for corner, job in curves.items()}
        curves4 = {corner: job.result() for corner, job in curves4.items()}
        currents = [job.result() for job in currents]

    plot_gain(curves)
    plot_gain(curves4, "four-way")
    plot_drive(sweeps, values)
    plot_drive(sweeps4, None, "four-way", output_limit=13)
    plot_wake(*wakeup)
    plot_sleep(currents)
    plot_mismatch(gains, outputs, values)
    plot_layout()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
