"""Plots of the datasheet: gain over frequency at every corner, output and PAE over drive at tt."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bilkora import spice  # noqa: E402

CORNERS = tuple(spice.corners())
PLOTS = spice.ROOT / "doc" / "plots"
BUILD = spice.ROOT / "build" / "datasheet"
NETLIST = BUILD / "netlist"


def deck(bench, corner):
    return spice.bench_deck(bench, corner, NETLIST)


def gain(corner):
    folder = BUILD / f"sp_{corner}"
    text = deck("sp", corner).replace("sp lin 120 1e9 120e9", "sp lin 120 1e9 120e9\nwrdata s21.dat s_2_1")
    spice.run(text, folder, "sp")
    data = np.loadtxt(folder / "s21.dat")
    return data[:, 0], 20 * np.log10(np.hypot(data[:, 1], data[:, 2]))


def drive():
    folder = BUILD / "pae_tt"
    spice.run(deck("pae", "tt"), folder, "pae")
    post = spice.output_post()
    tables = post.pae_tables(folder)
    figures = post.pae_figures(tables)
    levels = sorted(tables)
    pout = [figures[f"pout_{post.tag(level)}_dbm"] for level in levels]
    pae = [figures[f"pae_{post.tag(level)}_pct"] for level in levels]
    return np.array(levels), np.array(pout), np.array(pae)


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    spice.extracted_netlist(NETLIST)
    with ThreadPoolExecutor(2) as pool:
        curves = dict(zip(CORNERS, pool.map(gain, CORNERS)))

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, (frequency, decibels) in curves.items():
        axis.plot(frequency / 1e9, decibels, label=corner)
    axis.axvspan(57, 64, color="0.9")
    axis.axhline(12, color="k", linewidth=0.8, linestyle="--")
    axis.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", xlim=(1, 120), ylim=(-30, 25),
             title="Small-signal gain, power unit extracted, sp bench")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "gain_corners.png")

    levels, pout, pae = drive()
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(levels, pout, "o-", label="output power (dBm)")
    axis.plot(levels, pae, "s-", label="PAE (%)")
    axis.axhline(10, color="k", linewidth=0.8, linestyle="--")
    axis.set(xlabel="available input power (dBm)", title="60 GHz drive at tt, power unit extracted, pae bench")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "drive_tt.png")

    for level, power, efficiency in zip(levels, pout, pae):
        print(f"pin {level:+.0f} dBm: pout {power:.2f} dBm, pae {efficiency:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
