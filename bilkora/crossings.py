"""The short benches and the power bench at the crossings that the specification's ranges allow, outside CI,
with the four drawn blocks extracted."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from bilkora import spice
from bilkora.datasheet import BUILD, NETLIST
from bilkora.ruggedness import commit, list_table

PAGE = spice.ROOT / "doc" / "crossings_run.rst"
JOBS = 8
VLOGIC = {1.14: 1.08, 1.2: 1.2, 1.26: 1.32}


def crossing(process, vdd, temp, passives, hbt):
    return dict(process=process, vdd=vdd, temp=temp, res=passives, cap=passives, hbt=hbt,
                params={"vlogic": VLOGIC[vdd]})


# process, supply, temperature and passives crossed against the signed-off corners
CROSSINGS = {
    "ss_cold_highv": crossing("ss", 1.26, -20, "wcs", "wcs"),
    "ff_hot_lowv": crossing("ff", 1.14, 85, "bcs", "bcs"),
    "fast_hbt_slow_passives": crossing("ff", 1.2, 27, "wcs", "bcs"),
    "slow_hbt_fast_passives": crossing("ss", 1.2, 27, "bcs", "wcs"),
}

# passives against the bipolars at the supply and temperature ends
for vdd, supply in ((1.14, "lowv"), (1.26, "highv")):
    for temp, end in ((85, "hot"), (-20, "cold")):
        CROSSINGS[f"slow_hbt_fast_passives_{supply}_{end}"] = crossing("ss", vdd, temp, "bcs", "wcs")
        CROSSINGS[f"fast_hbt_slow_passives_{supply}_{end}"] = crossing("ff", vdd, temp, "wcs", "bcs")

BENCH_NAMES = ("sp", "kick", "sleep", "power")
FIGURES = ("gain_db", "droop_db", "k_min", "delta_max", "rl_min_db", "kick_decay", "irf_ua")
POWER_FIGURES = ("pout_dbm", "prf_mw", "vce_peak_v", "ib_min_ua", "ic_shift_pct", "mirror_pct")


def slow_low_hot(corner):
    return corner["process"] == "ss" and corner["vdd"] == 1.14 and corner["temp"] == 85


def everywhere(corner):
    return True


# rows of the specification held at the crossings: figure, least, greatest, where
HELD = (
    ("gain_db", 12, None, everywhere),
    ("droop_db", None, 3, everywhere),
    ("k_min", 1, None, everywhere),
    ("delta_max", None, 1, everywhere),
    ("pout_dbm", 10, None, slow_low_hot),
)

HEADINGS = {
    "gain_db": "Gain (dB)", "droop_db": "Droop (dB)", "k_min": "Least K", "delta_max": "Greatest delta",
    "rl_min_db": "Return loss (dB)", "kick_decay": "kick_decay", "irf_ua": "Sleep current (uA)",
    "pout_dbm": "Output (dBm)", "prf_mw": "Supply (mW)", "vce_peak_v": "Peak Vce (V)",
    "ib_min_ua": "Least base current (uA)", "ic_shift_pct": "ic_shift_pct", "mirror_pct": "mirror_pct",
}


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


def misses(name, values, corner):
    """The held rows that a crossing misses, as 'figure value (limit)'. A missing figure is a miss."""
    found = []
    for figure, least, greatest, applies in HELD:
        if not applies(corner):
            continue
        value = values.get(figure)
        if value is None:
            found.append(f"{figure} not measured")
        elif least is not None and value < least:
            found.append(f"{figure} {value:.4g} (at least {least:g})")
        elif greatest is not None and value > greatest:
            found.append(f"{figure} {value:.4g} (at most {greatest:g})")
    return found


def describe(corner):
    passives = corner["res"] if corner["res"] == corner["cap"] else f"res {corner['res']}, cap {corner['cap']}"
    return [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives, corner["hbt"]]


def page(found, revision):
    """The run as a reStructuredText fragment, which the datasheet includes in its section Crossings."""
    missed = {name: misses(name, values, CROSSINGS[name]) for name, values in found.items()}
    count = sum(1 for names in missed.values() if names)
    lines = [".. Written by bilkora/crossings.py (make crossings); edits here are lost at the next run.", "",
             f"``make crossings`` on commit {revision}, with the four drawn blocks extracted (capacitance only) "
             f"and the windings, coils and feeds as schematics. Of {len(found)} crossings, {count} missed a "
             "held row.", ""]
    rows = [["Crossing", "Process", "vdd", "Temperature", "Resistors and capacitors", "HBTs"]]
    rows += [[name, *describe(CROSSINGS[name])] for name in found]
    lines += list_table(rows, "Crossings") + [""]
    for figures, title in ((FIGURES, "Short benches at the crossings"), (POWER_FIGURES, "Power bench at the crossings, 0 dBm in")):
        rows = [["Crossing", *(HEADINGS[figure] for figure in figures)]]
        rows += [[name, *(f"{values[figure]:.4g}" for figure in figures)] for name, values in found.items()]
        lines += list_table(rows, title) + [""]
    rows = [["Crossing", "Held rows"]]
    rows += [[name, "missed " + ", ".join(names) if names else "met"] for name, names in missed.items()]
    lines += list_table(rows, "Held rows: gain, droop, K and delta at every crossing, output at ss, 1.14 V, 85 C")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bilkora.crossings")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--page", default=str(PAGE), help="the page to write")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    revision = commit()
    spice.extracted_netlist(NETLIST)
    jobs = [(name, bench) for name in CROSSINGS for bench in BENCH_NAMES]
    found = {name: {} for name in CROSSINGS}
    with ThreadPoolExecutor(args.jobs) as pool:
        for name, values in pool.map(run, jobs):
            found[name].update(values)

    for figures in (FIGURES, POWER_FIGURES):
        print("crossing " + " ".join(figures))
        for name, values in found.items():
            missing = [figure for figure in figures if figure not in values]
            if missing:
                raise spice.SimulationError(f"{name}: no value for {', '.join(missing)}")
            print(name, " ".join(f"{values[figure]:.4g}" for figure in figures))

    with open(args.page, "w") as handle:
        handle.write(page(found, revision))
    print(f"wrote {args.page}")
    status = 0
    for name, values in found.items():
        for words in misses(name, values, CROSSINGS[name]):
            print(f"missed at {name}: {words}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
