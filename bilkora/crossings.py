"""The short benches and the power bench at the crossings that the specification's ranges allow, outside CI,
with the four drawn blocks extracted."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

from bilkora import spice
from bilkora.datasheet import BUILD, NETLIST

# process, supply, temperature and passives crossed against the signed-off corners
CROSSINGS = {
    "ss_cold_highv": dict(process="ss", vdd=1.26, temp=-20, res="wcs", cap="wcs", hbt="wcs", params={"vlogic": 1.32}),
    "ff_hot_lowv": dict(process="ff", vdd=1.14, temp=85, res="bcs", cap="bcs", hbt="bcs", params={"vlogic": 1.08}),
    "fast_hbt_slow_passives": dict(process="ff", vdd=1.2, temp=27, res="wcs", cap="wcs", hbt="bcs", params={"vlogic": 1.2}),
    "slow_hbt_fast_passives": dict(process="ss", vdd=1.2, temp=27, res="bcs", cap="bcs", hbt="wcs", params={"vlogic": 1.2}),
}
BENCH_NAMES = ("sp", "kick", "sleep", "power")
FIGURES = ("gain_db", "droop_db", "k_min", "delta_max", "rl_min_db", "kick_decay", "irf_ua")
POWER_FIGURES = ("pout_dbm", "prf_mw", "vce_peak_v", "ib_min_ua", "ic_shift_pct", "mirror_pct")


def deck(bench, corner):
    return spice.bench_deck(bench, corner, NETLIST)


def run(job):
    name, bench = job
    folder = BUILD / f"crossing_{name}_{bench}"
    log = spice.run(deck(bench, CROSSINGS[name]), folder, bench)
    if bench == "power":
        post = spice.output_post()
        figures = post.power_figures(post.read_table(folder / "power.txt"),
                                     post.read_table(folder / "power_op.txt", False), CROSSINGS[name]["temp"])
        return name, {figure: figures[figure] for figure in POWER_FIGURES}
    return name, {key: float(value) for key, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}


def main():
    spice.extracted_netlist(NETLIST)
    jobs = [(name, bench) for name in CROSSINGS for bench in BENCH_NAMES]
    found = {name: {} for name in CROSSINGS}
    with ThreadPoolExecutor(2) as pool:
        for name, values in pool.map(run, jobs):
            found[name].update(values)

    for figures in (FIGURES, POWER_FIGURES):
        print("crossing " + " ".join(figures))
        for name, values in found.items():
            missing = [figure for figure in figures if figure not in values]
            if missing:
                raise spice.SimulationError(f"{name}: no value for {', '.join(missing)}")
            print(name, " ".join(f"{values[figure]:.4g}" for figure in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
