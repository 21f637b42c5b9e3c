"""Running ngspice on the SG13G2 models from the project's own scripts."""

import importlib.util
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bilkora.limits.toml"
BENCHES = ROOT / "benches"


class SimulationError(RuntimeError):
    pass


def corners():
    """The corners of the specification, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SimulationError(f"no SG13G2 ngspice models under {path}")
    return path


def header(corner="tt", mismatch=False):
    """Model, temperature and supply lines for one corner, given by name or as a corner table."""
    entry = corners()[corner] if isinstance(corner, str) else corner
    models = kit() / "models"
    end = "_mismatch" if mismatch else ""
    process = entry["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES": f"res_{entry.get('res', 'typ')}{end}",
        "CAP": f"cap_{entry.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{entry.get('hbt', 'typ')}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def bench_deck(bench, corner, netlist, head=None):
    """A bench deck with the corner's models, supply and parameters in place of its hand-run
    defaults, and its netlist taken from the folder netlist. head, where given, replaces the
    corner's own model and parameter lines (signoff's header for a command bench)."""
    entry = corners()[corner] if isinstance(corner, str) else corner
    text = (BENCHES / f"{bench}.sp").read_text()
    text = text.replace("../netlist/", f"{netlist}/")
    text = re.sub(r"(?m)^\.lib .*$", "", text)

    # The deck's own .param lines would follow the header and win, so they go.
    for name in ["vdd", *entry.get("params", {})]:
        text, count = re.subn(rf"(?m)^\.param\s+{name}\s*=.*$", "", text)
        if count != 1:
            raise SimulationError(f"benches/{bench}.sp sets .param {name} {count} times, expected once")
    title, rest = text.split("\n", 1)
    return f"{title}\n{header(entry) if head is None else head}{rest}"


def script(path, name=None):
    """A Python script that is not in a package (a bench's post script, a layout script) as a module."""
    spec = importlib.util.spec_from_file_location(name or Path(path).stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def output_post():
    """benches/output_post.py as a module."""
    return script(BENCHES / "output_post.py")


# blocks drawn by layout/NAME.py, each checked by signoff/NAME.toml
DRAWN = ("pre", "driver", "pu", "bias")


def extracted_netlist(folder):
    """A copy of netlist/ with each drawn block's extraction in place of its schematic."""
    folder = Path(folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT / "netlist", folder)
    for block in DRAWN:
        subprocess.run(["signoff", "extract", f"signoff/{block}.toml", block], cwd=ROOT, check=True)
        extracted = ROOT / "build" / "extracted" / f"{block}.spice"
        if not extracted.is_file():
            raise SimulationError(f"{extracted} was not written")
        shutil.copy(extracted, folder / f"{block}.spice")
    return folder


def spiceinit(folder, extra=()):
    osdi = sorted((kit() / "osdi").glob("*.osdi")) + [Path(path) for path in extra]
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"no such command|too (few|many) parameters", re.I | re.M)


def run(deck, folder, name="run", timeout=1800, osdi=()):
    """Run a deck in its own folder and return the log. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, osdi)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FATAL.search(log):
        found = FATAL.search(log)
        raise SimulationError(f"ngspice failed on {path}: {found[0] if found else 'exit ' + str(done.returncode)}")
    return log


def values(log):
    """Every 'name = number' line of a log, the last one of each name."""
    found = {}
    for name, text in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", log):
        try:
            found[name] = float(text)
        except ValueError:
            continue
    return found
