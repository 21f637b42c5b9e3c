"""Envelope model of Bilkora: parameters fitted to the transistors at one corner, then the model's own runs."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from bilkora import spice

Z0 = 50.0
LEVELS_DBM = (-30, -20, -10, -6, -3, 0, 3, 6)
# The drive levels run as this many decks at once, one ngspice thread each, because a
# planted fault reruns this bench at every corner on a share of the cores.
DRIVE_DECKS = 4
SMALL_DBM = -30
OSDI = spice.ROOT / "build" / "model" / "bilkora_pa.osdi"
FEEDS = ("xinter.lp1", "xinter.lp2", "xsplit.lp1", "xsplit.lp2",
         "xbalun.lap1", "xbalun.lap2", "xbalun.lbp1", "xbalun.lbp2")
FEEDS4 = ("xinter1.lp1", "xinter1.lp2", "xsplit1.lp1", "xsplit1.lp2",
          "xinter2.lp1", "xinter2.lp2", "xsplit2.lp1", "xsplit2.lp2",
          "xbalun.la1p1", "xbalun.la1p2", "xbalun.lb1p1", "xbalun.lb1p2",
          "xbalun.la2p1", "xbalun.la2p2", "xbalun.lb2p1", "xbalun.lb2p2")
# decks and feed windings of each version
TWO_WAY = {"sp": "sp", "pae": "pae", "wake": "wake", "feeds": FEEDS}
FOUR_WAY = {"sp": "sp4", "pae": "pae4", "wake": "wake4", "feeds": FEEDS4}
WAKE_WINDOW = 60e-9
WAKE_BAND = 0.05


class FitError(ValueError):
    pass


def incident(dbm):
    """Peak amplitude of an incident wave of this power on Z0."""
    return np.sqrt(2 * Z0 * 1e-3 * 10 ** (np.asarray(dbm, float) / 10))


def dbm(amplitude):
    return 10 * np.log10(np.asarray(amplitude, float) ** 2 / (2 * Z0) / 1e-3)


def compress(vin, gain, vsat, p):
    """AM-AM of the model: vout = G vin / (1 + (G vin / vsat)^(2p))^(1/(2p))."""
    linear = gain * np.asarray(vin, float)
    return linear / (1 + (np.abs(linear) / vsat) ** (2 * p)) ** (1 / (2 * p))


def supply(vout, vsat, i0, i1):
    return i0 + i1 * (np.asarray(vout, float) / vsat) ** 2


def _sweep(levels, pout_dbm, current):
    levels = np.asarray(levels, float)
    pout_dbm = np.asarray(pout_dbm, float)
    current = np.asarray(current, float)
    if levels.ndim != 1 or levels.shape != pout_dbm.shape or levels.shape != current.shape:
        raise FitError("the drive sweep's levels, output powers and currents differ in length")
    if len(levels) < 5:
        raise FitError(f"the drive sweep has {len(levels)} levels, and the fit needs at least 5")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(pout_dbm)) and np.all(np.isfinite(current))):
        raise FitError("the drive sweep holds a value that is not a number")
    order = np.argsort(levels)
    levels, pout_dbm, current = levels[order], pout_dbm[order], current[order]
    if np.any(np.diff(levels) <= 0):
        raise FitError("the drive sweep repeats a level")
    if np.any(current <= 0):
        raise FitError("the drive sweep has a supply current that is not positive")
    return levels, pout_dbm, current


def fit_drive(levels, pout_dbm, current):
    """G, vsat and p from output against input over the whole sweep, then i0 and i1 by least squares."""
    levels, pout_dbm, current = _sweep(levels, pout_dbm, current)
    vin = incident(levels)
    vout = incident(pout_dbm)

    # The top level must be compressed, or vsat and p are not in the data.
    small = vout[0] / vin[0]
    compression = 20 * math.log10(small * vin[-1] / vout[-1])
    if compression < 1:
        raise FitError(f"the drive sweep is compressed by only {compression:.2f} dB at its top level, "
                       "so it never reaches saturation")

    def residual(x):
        gain, vsat, p = np.exp(x)
        return dbm(compress(vin, gain, vsat, p)) - pout_dbm

    start = np.log([small, 1.2 * vout[-1], 1.5])
    found = least_squares(residual, start, bounds=(np.log([1e-3, 1e-3, 0.2]), np.log([1e4, 1e2, 20])),
                          x_scale=1.0, max_nfev=2000)
    if not found.success:
        raise FitError(f"the AM-AM fit did not converge: {found.message}")
    gain, vsat, p = np.exp(found.x)

    basis = np.column_stack([np.ones_like(vout), (vout / vsat) ** 2])
    (i0, i1), *_ = np.linalg.lstsq(basis, current, rcond=None)
    return {"G": float(gain), "vsat": float(vsat), "p": float(p), "i0": float(i0), "i1": float(i1),
            "rms_db": float(np.sqrt(np.mean(found.fun ** 2))),
            "current_rms": float(np.sqrt(np.mean((basis @ [i0, i1] - current) ** 2)))}


def lag(time, tau, delay):
    """Step response of the two lags of the model, the step at time 0."""
    time = np.clip(np.asarray(time, float), 0, None)
    if abs(tau - delay) < 1e-6 * max(tau, delay):
        return 1 - (1 + time / tau) * np.exp(-time / tau)
    return 1 - (tau * np.exp(-time / tau) - delay * np.exp(-time / delay)) / (tau - delay)


def fit_wake(time, awake):
    """tau and the delay from a wake-up normalised to 1 when settled, with the enable edge at time 0."""
    time = np.asarray(time, float)
    awake = np.asarray(awake, float)
    if time.ndim != 1 or time.shape != awake.shape or len(time) < 20:
        raise FitError("the wake-up record is missing or too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(awake))):
        raise FitError("the wake-up record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise FitError("the wake-up record's time does not increase")
    if time[0] > 0 or time[-1] <= 0:
        raise FitError("the wake-up record does not span the enable edge")
    if abs(awake[-1] - 1) > 0.02 or np.max(np.abs(awake[time < 0])) > 0.05:
        raise FitError("the wake-up record is not normalised from 0 before the edge to 1 at its end")

    after = time >= 0
    grid = np.linspace(0, time[-1], 2000)
    target = np.interp(grid, time[after], awake[after])

    def residual(x):
        tau, delay = np.exp(x)
        return lag(grid, tau, delay) - target

    best = None
    for guess in (0.3e-9, 1e-9, 3e-9):
        found = least_squares(residual, np.log([guess, 0.3 * guess]), bounds=(np.log(1e-12), np.log(1e-6)),
                              max_nfev=2000)
        if best is None or found.cost < best.cost:
            best = found
    if not best.success:
        raise FitError(f"the wake-up fit did not converge: {best.message}")

    # The two lags are symmetric in the response, so the larger is tau.
    tau, delay = sorted(np.exp(best.x), reverse=True)
    return {"tau": float(tau), "delay": float(delay), "rms": float(np.sqrt(np.mean(best.fun ** 2)))}


def settle_time(time, awake, band=WAKE_BAND):
    """Last exit from the band about 1, from the edge at time 0."""
    time = np.asarray(time, float)
    outside = np.abs(np.asarray(awake, float) - 1) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(time):
        raise FitError("the record ends outside its settling band")
    return float(max(time[last + 1], 0.0))


# transistor runs

def cell_netlist(folder, cells):
    """A copy of netlist/ without the subcircuits that the signoff netlist brings."""
    text = Path(cells).read_text()
    names = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    if not names:
        raise FitError(f"{cells} defines no subcircuit")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in sorted((spice.ROOT / "netlist").glob("*.spice")):
        source = path.read_text()
        for name in names:
            source = re.sub(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*\n?", "", source)
        (folder / path.name).write_text(source)
    return folder


def drive_deck(corner, netlist, head, levels=LEVELS_DBM, bench="pae"):
    deck = spice.bench_deck(bench, corner, netlist, head)
    steps = " ".join(f"{level:g}" for level in levels)
    deck, count = re.subn(r"(?m)^foreach level .*$", f"foreach level {steps}", deck)
    if count != 1:
        raise spice.SimulationError(f"benches/{bench}.sp has no single foreach over its levels")
    return deck


def wake_deck(corner, netlist, head, bench="wake", feeds=FEEDS):
    deck = spice.bench_deck(bench, corner, netlist, head).replace("$ROOT", str(spice.ROOT))
    saves = " ".join(f"i(l.xcore.{feed})" for feed in feeds)
    control = (".control\n"
               "tran 10p 100n 0 20p\n"
               f"wrdata wake.txt v(en) {saves}\n"
               ".endc\n")
    deck, count = re.subn(r"(?ms)^\.control$.*?^\.endc$\n?", control, deck)
    if count != 1:
        raise spice.SimulationError(f"benches/{bench}.sp has no single control block")
    return deck


def drive_groups(levels=LEVELS_DBM, decks=DRIVE_DECKS):
    """The levels dealt round into decks, so each deck has low and high levels alike."""
    return [tuple(levels[k::decks]) for k in range(min(decks, len(levels)))]


def drive_sweep(*folders):
    """Available input level against 60 GHz output and mean supply current, from the drive runs
    in one or more folders."""
    post = spice.output_post()
    tables = {}
    for folder in folders:
        found = post.pae_tables(folder)
        if twice := sorted(set(found) & set(tables)):
            raise FitError(f"the drive level {twice[0]:g} dBm was written to more than one folder")
        tables.update(found)
    if len(tables) < 5:
        raise FitError(f"{len(tables)} drive levels were written to {', '.join(map(str, folders))}, "
                       "and the fit needs at least 5")
    levels, pout, current = [], [], []
    for level in sorted(tables):
        table = tables[level]
        start, middle, end = post.windows(table)
        volts = post.mean(post.column(table, "time"), post.column(table, "v(vcc)"), middle, end)
        levels.append(level)
        pout.append(post.dbm(post.output_power(table, middle, end)))
        current.append(post.supply_power(table, middle, end) / volts)
    return np.array(levels), np.array(pout), np.array(current)


def wake_record(path, vlogic, feeds=FEEDS):
    """The sum of the RF collector currents against time from the first en edge, 0 asleep and 1 settled."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * (1 + len(feeds)):
        raise FitError(f"{path} does not hold en and the {len(feeds)} collector currents")
    time, enable = data[:, 0], data[:, 1]
    total = data[:, 3::2].sum(axis=1)
    rising = np.nonzero((enable[:-1] < vlogic / 2) & (enable[1:] >= vlogic / 2))[0]
    if len(rising) == 0:
        raise FitError(f"en never rises through {vlogic / 2:g} V in {path}")
    k = rising[0]
    edge = time[k] + (vlogic / 2 - enable[k]) / (enable[k + 1] - enable[k]) * (time[k + 1] - time[k])
    asleep = total[time < edge].mean()
    settled = total[-1]
    if abs(settled - asleep) < 1e-6:
        raise FitError("the collector currents do not change at the en edge")
    keep = time >= edge - 5e-9
    return time[keep] - edge, (total[keep] - asleep) / (settled - asleep)


# model runs

def model_card(name, parameters, vlogic):
    values = " ".join(f"{key}={parameters[key]:.6g}" for key in ("G", "vsat", "p", "i0", "i1", "tau", "delay"))
    return f".model {name} bilkora_pa {values} vlogic={vlogic:.6g}\n"


def model_deck(card, name, vdd, vlogic, levels):
    steps = " ".join(f"{2 * incident(level):.6g}" for level in levels)
    small = 2 * incident(SMALL_DBM)
    return f"""Bilkora envelope model, drive and wake-up
{card}
* drive, en held high
vsource source 0 dc {small:.6g}
rsource source in 50
rload out 0 50
vcc vcc 0 dc {vdd}
ven en 0 dc {vlogic}
ndrive in out vcc en {name}

* wake-up, en edge centred at 5.025 ns
vsmall wsource 0 dc {small:.6g}
rsmall wsource win 50
rwload wout 0 50
vwcc wvcc 0 dc {vdd}
vwen wen 0 pwl(0 0 5n 0 5.05n {vlogic})
nwake win wout wvcc wen {name}

.control
op
let small_db = db(v(out)/v(in))
echo "model_small_db = $&small_db"
foreach amplitude {steps}
  alter vsource dc = $amplitude
  op
  echo "model_level = $amplitude $&v(out) $&i(vcc)"
end
tran 10p 60n
wrdata model_wake.txt i(vwcc)
.endc
.end
"""


def model_runs(folder, card, name, vdd, vlogic, levels):
    log = spice.run(model_deck(card, name, vdd, vlogic, levels), folder, "model", osdi=[OSDI])
    small = spice.values(log).get("model_small_db")
    rows = [[float(value) for value in row.split()] for row in re.findall(r"(?m)^model_level = (.*)$", log)]
    if small is None or len(rows) != len(levels):
        raise spice.SimulationError(f"the model run in {folder} did not print its gain and every level")
    amplitude, out, current = np.array(rows).T
    if not np.allclose(amplitude, 2 * incident(levels), rtol=1e-5):
        raise spice.SimulationError(f"the model run in {folder} printed its levels out of order")
    data = np.loadtxt(Path(folder) / "model_wake.txt")
    time, drawn = data[:, 0], -data[:, 1]
    before = drawn[time < 5e-9].mean()
    return small, out, -current, (time - 5.025e-9, (drawn - before) / (drawn[-1] - before))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bilkora.envelope")
    parser.add_argument("--four-way", action="store_true", help="fit bilkora4_core from its own benches")
    version = FOUR_WAY if parser.parse_args(argv).four_way else TWO_WAY
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                 "SIGNOFF_VDD", "SIGNOFF_VLOGIC") if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set; this runs as signoff's command bench", file=sys.stderr)
        return 2
    if not OSDI.is_file():
        print(f"error: {OSDI} is missing; run make model", file=sys.stderr)
        return 2
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vlogic = float(os.environ["SIGNOFF_VLOGIC"])
    head = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    netlist = cell_netlist(work / "netlist", os.environ["SIGNOFF_NETLIST"])

    # transistors
    log = spice.run(spice.bench_deck(version["sp"], corner, netlist, head), work / "sp", "sp")
    transistor_db = spice.values(log).get("gain_db")
    if transistor_db is None:
        raise spice.SimulationError("the sp run printed no gain_db")
    groups = drive_groups()
    folders = [work / f"drive_{k}" for k in range(len(groups))]
    with ThreadPoolExecutor(len(groups)) as pool:
        list(pool.map(lambda job: spice.run(drive_deck(corner, netlist, head, job[1], version["pae"]), job[0], "pae"),
                      zip(folders, groups)))
    levels, pout, current = drive_sweep(*folders)
    spice.run(wake_deck(corner, netlist, head, version["wake"], version["feeds"]), work / "wake", "wake")
    time, awake = wake_record(work / "wake" / "wake.txt", vlogic, version["feeds"])

    # fit
    parameters = fit_drive(levels, pout, current)
    parameters.update(fit_wake(time[time <= WAKE_WINDOW], awake[time <= WAKE_WINDOW]))
    name = f"bilkora_{corner}"
    card = model_card(name, parameters, vlogic)
    (work / f"{name}.model").write_text(card)

    # model
    small, out, drawn, (model_time, model_awake) = model_runs(work / "model", card, name, vdd, vlogic, levels)
    zero = list(levels).index(0)
    figures = {
        "gain_err_db": abs(small - transistor_db),
        "model_gain_db": small,
        "transistor_gain_db": transistor_db,
        "fit_g": parameters["G"],
        "fit_gain_db": 20 * math.log10(parameters["G"]),
        "fit_vsat_v": parameters["vsat"],
        "fit_p": parameters["p"],
        "fit_i0_ma": 1e3 * parameters["i0"],
        "fit_i1_ma": 1e3 * parameters["i1"],
        "fit_tau_ns": 1e9 * parameters["tau"],
        "fit_delay_ns": 1e9 * parameters["delay"],
        "fit_rms_db": parameters["rms_db"],
        "model_pout_dbm": float(dbm(out[zero])),
        "pout_err_db": float(dbm(out[zero]) - pout[zero]),
        "model_irf_ma": 1e3 * drawn[zero],
        "irf_err_pct": 100 * (drawn[zero] / current[zero] - 1),
        "model_wake_ns": 1e9 * settle_time(model_time, model_awake),
        "transistor_wake_ns": 1e9 * settle_time(time, awake),
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
