"""The VSWR and overdrive benches over every corner and load phase, with the four drawn blocks extracted, outside CI."""

import argparse
import cmath
import functools
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor

from bilkora import spice

BUILD = spice.ROOT / "build" / "ruggedness"
NETLIST = BUILD / "netlist"
TABLE = spice.ROOT / "doc" / "ruggedness_sweep.rst"
CONFIGURATION = spice.ROOT / "signoff" / "bilkora.toml"

DRIVES = {"vswr": 0, "overdrive": 6}
PHASES = tuple(range(0, 360, 45))
# The decks take a negative phase as the matched 50 ohm load.
MATCHED = -1
GAMMA = 0.5
JOBS = 8

COLUMNS = (
    ("ib_min_ua", "Least base current (uA)", "{:.1f}"),
    ("base_shift_mv", "Largest base shift (mV)", "{:.1f}"),
    ("vce_peak_v", "Peak Vce (V)", "{:.2f}"),
    ("vce_least_v", "Least Vce (V)", "{:.2f}"),
    ("vcb_peak_v", "Peak Vcb (V)", "{:.2f}"),
    ("ic_max_ma", "Largest device current (mA)", "{:.2f}"),
    ("prf_mw", "RF supply (mW)", "{:.1f}"),
    ("pout_dbm", "Output (dBm)", "{:.2f}"),
    ("settle_db", "Output drift (dB)", "{:.4f}"),
    ("settle_vb_mv", "vb drift (mV)", "{:.3f}"),
    ("settle_ib_ua", "Base current drift (uA)", "{:.2f}"),
)


@functools.cache
def post():
    """benches/rugged_post.py as a module."""
    return spice.script(spice.BENCHES / "rugged_post.py")


def load(phase):
    """The load's impedance at 60 GHz for a phase of gamma in degrees."""
    if phase < 0:
        return complex(50, 0)
    gamma = cmath.rect(GAMMA, math.radians(phase))
    return 50 * (1 + gamma) / (1 - gamma)


def cases(benches=tuple(DRIVES), corners=None, phases=None):
    """(bench, corner, phase) of every run, with overdrive into 50 ohm too unless the phases are given."""
    corners = corners or tuple(spice.corners())
    found = []
    for bench in benches:
        chosen = phases if phases is not None else PHASES + ((MATCHED,) if bench == "overdrive" else ())
        found += [(bench, corner, phase) for corner in corners for phase in chosen]
    return found


def deck(bench, corner, phase, netlist=NETLIST):
    text = spice.bench_deck(bench, corner, netlist)
    text, count = re.subn(r"(?m)^\.param phase=.*$", f".param phase={phase:g}", text)
    if count != 1:
        raise spice.SimulationError(f"benches/{bench}.sp sets .param phase {count} times, expected once")
    return text


def folder(case):
    bench, corner, phase = case
    return BUILD / f"{bench}_{corner}_{'matched' if phase < 0 else f'phase{phase:g}'}"


def simulated_load(log):
    """Impedance at 60 GHz of the load elements that the deck printed, or None."""
    found = {}
    for name in ("resistance", "inductance", "capacitance"):
        match = re.search(rf"(?m)^@\w+\[{name}\]\s*=\s*(\S+)", log)
        if not match:
            return None
        found[name] = float(match[1])
    omega = 2 * math.pi * post().FREQUENCY
    return complex(found["resistance"], omega * found["inductance"] - 1 / (omega * found["capacitance"]))


def cpu_seconds(log):
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", log)
    return float(found[-1]) if found else None


def run(case, simulate=True):
    """Figures of one case, or the reason that it gave none. Without simulate, the case's folder
    from an earlier sweep is measured again."""
    bench, corner, phase = case
    place = folder(case)
    try:
        if simulate:
            log = spice.run(deck(bench, corner, phase), place, bench)
        else:
            log_file = place / f"{bench}.log"
            if not log_file.is_file():
                raise OSError(f"{log_file} is missing, so the case was never run")
            log = log_file.read_text()
        figures = post().rugged_figures(*post().read(place))
    except (spice.SimulationError, post().MeasureError, subprocess.TimeoutExpired, OSError) as error:
        return case, {}, str(error)
    figures["load"] = simulated_load(log)
    figures["cpu_s"] = cpu_seconds(log)
    return case, figures, ""


def remeasure(case):
    return run(case, simulate=False)


def limits(configuration=CONFIGURATION):
    """{(bench, figure): (row, min, max)} of the binding rows on these benches."""
    with open(configuration, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    found = {}
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if bench in DRIVES and not row.get("stretch") and ("min" in row or "max" in row):
            found[bench, figure] = (row["name"], row.get("min"), row.get("max"))
    return found


def missed(bench, figures, bounds):
    names = []
    for (source, figure), (name, low, high) in bounds.items():
        if source != bench:
            continue
        value = figures.get(figure)
        if value is None or low is not None and value < low or high is not None and value > high:
            names.append(name)
    return names


def impedance(value):
    reactance = round(value.imag, 1)
    return f"{value.real:.1f} {'-' if reactance < 0 else '+'} j{abs(reactance):.1f}"


# worst over the phases of a bench and corner: figure, heading, format, whether the least is worst
WORST = (
    ("ib_min_ua", "Least base current (uA)", "{:.1f}", True),
    ("base_shift_mv", "Largest base shift (mV)", "{:.1f}", False),
    ("vce_peak_v", "Peak Vce (V)", "{:.2f}", False),
    ("vce_least_v", "Least Vce (V)", "{:.2f}", True),
    ("vcb_peak_v", "Peak Vcb (V)", "{:.2f}", False),
    ("ic_max_ma", "Largest device current (mA)", "{:.2f}", False),
    ("prf_mw", "Most RF supply (mW)", "{:.1f}", False),
    ("pout_dbm", "Least output (dBm)", "{:.2f}", True),
)


def phase_name(phase):
    return "50 ohm" if phase < 0 else f"{phase:g}"


def summary(results, bounds):
    """Rows of the worst case of each bench and corner over its phases, with the phase in parentheses."""
    grouped = {}
    for case, figures, error in results:
        grouped.setdefault(case[:2], []).append((case[2], figures, error))
    rows = []
    for (bench, corner), runs in grouped.items():
        done = [(phase, figures) for phase, figures, error in runs if not error]
        cells = [bench, f"{DRIVES[bench]:+d}" if DRIVES[bench] else "0", corner]
        for name, _, form, least in WORST:
            if not done:
                cells.append("")
                continue
            pick = min if least else max
            phase, figures = pick(done, key=lambda item: item[1][name])
            cells.append(f"{form.format(figures[name])} ({phase_name(phase)})")
        failed = len(runs) - len(done)
        misses = sum(1 for _, figures in done if missed(bench, figures, bounds))
        words = [f"{len(done)} of {len(runs)} met" if not misses else f"{misses} of {len(runs)} missed"]
        words += [f"{failed} failed"] * bool(failed)
        cells.append(", ".join(words))
        rows.append(cells)
    return rows


def list_table(rows, title=None):
    lines = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1", ""]
    for cells in rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def table(results, commit, bounds, command="make ruggedness"):
    """The sweep as a reStructuredText fragment, which the datasheet includes in its section Ruggedness."""
    failed = sum(1 for _, _, error in results if error)
    misses = sum(1 for case, figures, error in results if not error and missed(case[0], figures, bounds))
    lines = [".. Written by bilkora/ruggedness.py (make ruggedness); edits here are lost at the next sweep.", "",
             f"``{command}`` on commit {commit}, with the four drawn blocks extracted (capacitance only) and "
             f"the windings, coils and feeds as schematics. Of {len(results)} cases, {failed} failed to simulate and "
             f"{misses} missed a project row of the VSWR or overdrive bench. A peak Vce above 2.0 V or a least Vce "
             "below 0.4 V lies beyond the fitted range of the model card SPICE-Parameter HBT-Transistor (nom.), so the figures of such "
             "a case are an extrapolation.", ""]
    worst = [["Bench", "Drive (dBm)", "Corner", *(title for _, title, _, _ in WORST), "Cases"], *summary(results, bounds)]
    lines += list_table(worst, "Worst over the load phases, with its phase in degrees") + [""]
    header = ["Bench", "Drive (dBm)", "Corner", "Phase (deg)", "Load (ohm)", *(title for _, title, _ in COLUMNS),
              "CPU (s)", "Status"]
    rows = [header]
    for case, figures, error in results:
        bench, corner, phase = case
        cells = [bench, f"{DRIVES[bench]:+d}" if DRIVES[bench] else "0", corner, phase_name(phase),
                 impedance(figures.get("load") or load(phase))]
        if error:
            cells += [""] * (len(COLUMNS) + 1) + [f"failed: {error}"]
        else:
            cells += [form.format(figures[name]) for name, _, form in COLUMNS]
            cells.append("" if figures["cpu_s"] is None else f"{figures['cpu_s']:.0f}")
            names = missed(bench, figures, bounds)
            status = "missed " + ", ".join(names) if names else "met"
            cells.append(status + ", beyond the fit" * bool(figures["beyond_fit"]))
        rows.append(cells)
    lines += list_table(rows, "Every case")
    return "\n".join(lines) + "\n"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT,
                           capture_output=True, text=True)
    name = head.stdout.strip() or "unknown"
    return name + " with uncommitted changes" * bool(dirty.stdout.strip())


def numbers(text):
    return tuple(float(word) for word in text.split(","))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bilkora.ruggedness")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--benches", default=",".join(DRIVES), help="vswr, overdrive or both, with commas")
    parser.add_argument("--corners", help="corners with commas (default: all five)")
    parser.add_argument("--phases", type=numbers, help=f"phases in degrees with commas, {MATCHED} for 50 ohm "
                        "(default: 0 to 315 by 45, and 50 ohm for overdrive)")
    parser.add_argument("--table", default=str(TABLE), help="the page to write")
    parser.add_argument("--remeasure", action="store_true",
                        help="measure the run folders of an earlier sweep again, without simulating")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    benches = tuple(args.benches.split(","))
    corners = tuple(args.corners.split(",")) if args.corners else None
    known = spice.corners()
    if unknown := [name for name in benches if name not in DRIVES] + [name for name in corners or () if name not in known]:
        parser.error(f"unknown bench or corner: {', '.join(unknown)}")

    chosen = cases(benches, corners, args.phases)
    revision = commit()
    if args.remeasure:
        results = [remeasure(case) for case in chosen]
    else:
        spice.extracted_netlist(NETLIST)
        with ProcessPoolExecutor(args.jobs) as pool:
            results = list(pool.map(run, chosen))
    bounds = limits()
    for case, figures, error in results:
        bench, corner, phase = case
        words = error or ", ".join(f"{name} {figures[name]:.4g}" for name, _, _ in COLUMNS)
        print(f"{bench} {corner} {'50 ohm' if phase < 0 else f'phase {phase:g}'}: {words}")

    command = " ".join(["python3 -m bilkora.ruggedness", *argv]) if argv else "make ruggedness"
    if args.remeasure:
        revision = f"{revision}, measured again from the run folders of an earlier sweep in build/ruggedness"
    page = table(results, revision, bounds, command)
    with open(args.table, "w") as handle:
        handle.write(page)
    print(f"wrote {args.table}")
    return 1 if any(error for _, _, error in results) else 0


if __name__ == "__main__":
    sys.exit(main())
