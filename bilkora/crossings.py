"""The short benches at the crossings that the specification's ranges allow, outside CI."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

from bilkora import spice
from bilkora.datasheet import BUILD, deck

# process, supply, temperature and passives crossed against the signed-off corners
CROSSINGS = {
    "ss_cold_highv": dict(process="ss", vdd=1.26, temp=-20, res="wcs", cap="wcs", hbt="wcs", params={"vlogic": 1.32}),
    "ff_hot_lowv": dict(process="ff", vdd=1.14, temp=85, res="bcs", cap="bcs", hbt="bcs", params={"vlogic": 1.08}),
    "fast_hbt_slow_passives": dict(process="ff", vdd=1.2, temp=27, res="wcs", cap="wcs", hbt="bcs", params={"vlogic": 1.2}),
    "slow_hbt_fast_passives": dict(process="ss", vdd=1.2, temp=27, res="bcs", cap="bcs", hbt="wcs", params={"vlogic": 1.2}),
}
FIGURES = ("gain_db", "droop_db", "k_min", "delta_max", "rl_min_db", "kick_decay", "irf_ua")


def run(job):
    name, bench = job
    log = spice.run(deck(bench, CROSSINGS[name]), BUILD / f"crossing_{name}_{bench}", bench)
    return name, {key: float(value) for key, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}


def main():
    jobs = [(name, bench) for name in CROSSINGS for bench in ("sp", "kick", "sleep")]
    found = {name: {} for name in CROSSINGS}
    with ThreadPoolExecutor(2) as pool:
        for name, values in pool.map(run, jobs):
            found[name].update(values)
    print("crossing " + " ".join(FIGURES))
    for name, values in found.items():
        print(name, " ".join(f"{values[figure]:.4g}" for figure in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
