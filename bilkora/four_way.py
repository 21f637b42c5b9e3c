"""The four-way's drive sweep and envelope model at every corner, from the printout of make four-way-sweep."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from bilkora import spice
from bilkora.ruggedness import commit, list_table

CONFIGURATION = spice.ROOT / "signoff" / "bilkora4.toml"
LIMITS = spice.ROOT / "signoff" / "bilkora4.limits.toml"
DECK = spice.BENCHES / "pae4.sp"
PRINTOUT = spice.ROOT / "build" / "four_way.log"
PAGE = spice.ROOT / "doc" / "four_way_sweep.rst"
BENCHES = ("pae", "model")

# figure of the model bench, heading, format
MODEL = (
    ("gain_err_db", "Gain error (dB)", "{:.3f}"),
    ("model_gain_db", "Model gain (dB)", "{:.2f}"),
    ("pout_err_db", "Output error at 0 dBm (dB)", "{:.3f}"),
    ("irf_err_pct", "Supply error at 0 dBm (%)", "{:.2f}"),
    ("model_wake_ns", "Model wake-up (ns)", "{:.2f}"),
)

# signoff sim prints one line a run, "BENCH CORNER: name=value, ..." or the reason that it failed
RESULT = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
CLOSING = re.compile(r"^Not a sign-off\. (.*?); runs in ")


class SweepError(RuntimeError):
    pass


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        return [(entry["name"], entry["vdd"], entry["temp"]) for entry in tomllib.load(handle)["corner"]]


def levels(deck=DECK):
    """Available input levels in dBm of the deck's foreach."""
    found = re.findall(r"(?m)^foreach level (.*)$", Path(deck).read_text())
    if len(found) != 1:
        raise SweepError(f"{deck} has no single foreach over its levels")
    return [float(word) for word in found[0].split()]


def extracted(configuration=CONFIGURATION):
    """Names of the configuration's cells, each of which must be simulated from its layout."""
    with open(configuration, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    if not cells:
        raise SweepError(f"{configuration} names no drawn cell")
    for cell in cells:
        if "layout" not in cell or cell.get("parasitics") != "c":
            raise SweepError(f"{configuration} simulates {cell['name']} without its extracted layout")
    return [cell["name"] for cell in cells]


def figures(text, where):
    found = {}
    for item in text.split(", "):
        match = FIGURE.match(item)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SweepError(f"the line of {where} is garbled at {item!r}")
        found[match[1]] = value
    return found


def read(path, names, benches=BENCHES):
    """{(bench, corner): figures, or the reason that the run failed} from the printout of signoff sim.
    A run that the printout does not name is taken as failed."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing, so run make four-way-sweep")
    results, closing = {}, None
    for line in path.read_text().splitlines():
        if line.split(" ", 1)[0] not in benches:
            closing = CLOSING.match(line) or closing
            continue
        match = RESULT.match(line)
        if not match or match[2] not in names:
            raise SweepError(f"{path} has a garbled line: {line!r}")
        bench, corner, text = match.groups()
        if (bench, corner) in results:
            raise SweepError(f"{path} has {bench} at {corner} twice")
        where = f"{bench} at {corner} in {path}"
        results[bench, corner] = figures(text, where) if re.match(r"\w+=", text) else text
    if closing is None:
        raise SweepError(f"{path} ends before the closing line of signoff sim, so the sweep did not finish")
    if closing[1] != "Configured netlists":
        raise SweepError(f"{path} comes from a run on '{closing[1]}', not on the configured extracted netlists")
    for bench in benches:
        for corner in names:
            results.setdefault((bench, corner), "signoff sim printed no result")
    return results


def drive(found, steps, where):
    """(level, output dBm, PAE %) of each level of the pae bench's figures."""
    tag = spice.output_post().tag
    rows = []
    for level in steps:
        names = (f"pout_{tag(level)}_dbm", f"pae_{tag(level)}_pct")
        if missing := [name for name in names if name not in found]:
            raise SweepError(f"the pae line of {where} has no {missing[0]}")
        rows.append((level, *(found[name] for name in names)))
    return rows


def peak(rows):
    """The row of the highest PAE."""
    return max(rows, key=lambda row: row[2])


def model(found, where):
    if missing := [name for name, _, _ in MODEL if name not in found]:
        raise SweepError(f"the model line of {where} has no {missing[0]}")
    return {name: found[name] for name, _, _ in MODEL}


def section(corner, vdd, temp, pae, envelope, steps):
    title = f"{corner}, {vdd:g} V, {temp:g} C"
    lines = [title, "-" * len(title), ""]

    # drive sweep
    rows = [["Input (dBm)", "Output (dBm)", "PAE (%)"]]
    if isinstance(pae, str):
        rows.append(["Every level", f"failed: {pae}", "failed"])
    else:
        sweep = drive(pae, steps, corner)
        rows += [[f"{level:g}", f"{pout:.2f}", f"{efficiency:.1f}"] for level, pout, efficiency in sweep]
        level, _, best = peak(sweep)
        rows.append(["Peak PAE", "", f"{best:.1f} at {level:g} dBm"])
    lines += list_table(rows, "Drive sweep, transistors") + [""]

    # envelope model
    rows = [["Figure", "Value"]]
    if isinstance(envelope, str):
        rows.append(["Every figure", f"failed: {envelope}"])
    else:
        values = model(envelope, corner)
        rows += [[heading, form.format(values[name])] for name, heading, form in MODEL]
    lines += list_table(rows, "Envelope model against the transistors") + [""]
    return lines


def page(results, table, steps, cells, revision, command="make four-way-sweep"):
    failed = sum(isinstance(result, str) for result in results.values())
    lines = [f".. Generated by python3 -m bilkora.four_way ({command}) from the runs of commit {revision}, "
             "with the drawn cells extracted. Edits here are lost at the next sweep.", "",
             "Four-way drive sweep", "====================", "",
             f"These figures come from ``{command}`` on commit {revision}, which runs ``signoff sim "
             "signoff/bilkora4.toml pae model`` at every corner. The drawn cells "
             f"({', '.join(cells)}) are simulated from their extracted layouts (capacitance only), and the "
             "windings, coils and feeds as schematics. The drive sweep is the PAE bench of bilkora4_core, a "
             "60 GHz tone from 50 ohm into a 50 ohm load at each available input level. The model figures "
             "compare the envelope model, fitted to the same transistors at the corner, with the transistors' "
             "own runs (Envelope model, Parameters). The model's gain error is a magnitude, and its output and "
             "supply errors are the model's less the transistors' at 0 dBm in.", "",
             f"Of {len(results)} runs, {failed} failed.", ""]
    for corner, vdd, temp in table:
        lines += section(corner, vdd, temp, results["pae", corner], results["model", corner], steps)
    return "\n".join(line.rstrip() for line in lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bilkora.four_way")
    parser.add_argument("--printout", type=Path, default=PRINTOUT, help="what signoff sim printed")
    parser.add_argument("--page", type=Path, default=PAGE, help="the page to write")
    args = parser.parse_args(argv)
    table = corners()
    try:
        results = read(args.printout, [name for name, _, _ in table])
        text = page(results, table, levels(), extracted(), commit())
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.page.write_text(text)
    print(f"wrote {args.page}")
    for (bench, corner), result in results.items():
        if isinstance(result, str):
            print(f"{bench} {corner} failed: {result}")
    return 1 if any(isinstance(result, str) for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
