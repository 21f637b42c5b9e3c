"""Emitter-inductance search on each stage of bilkora_core, as embedded in the amplifier."""

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from bilkora import condense, nodal, spice

NETLIST = spice.ROOT / "netlist"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
FREQUENCIES = np.linspace(1e9, 120e9, 120)
CANDIDATES = np.arange(0, 101, 5) * 1e-12

# stage: input pair, output pair, emitter pair (nodes of the bench below)
STAGES = {
    "pre": (("xcore.inp", "xcore.inn"), ("xcore.prep", "xcore.pren"), ("xcore.xpre.ep", "xcore.xpre.en")),
    "driver": (("xcore.drvp", "xcore.drvn"), ("xcore.dcp", "xcore.dcn"), ("xcore.xdrv.ep", "xcore.xdrv.en")),
    "pu": (("xcore.ap", "xcore.an"), ("xcore.oap", "xcore.oan"), ("xcore.eap", "xcore.ean")),
}

BENCH = """
.include {netlist}/bilkora_core.spice
.param vlogic=1.2
vrf source 0 dc 0
rsource source rfin 50
rload rfout 0 50
vcc vcc 0 dc {{vdd}}
iref 0 iref dc 2m
vfc fcdrive 0 dc 0
rfc fcdrive fc 1k
vpd pddrive 0 dc 0
rpd pddrive pd 1k
xcore rfin rfout vcc 0 iref fc pd bilkora_core
"""


def present_inductance(stage, netlist=NETLIST):
    """The emitter inductance now in the netlist, so that it can be taken out of the matrix."""
    netlist = Path(netlist)
    if stage == "pu":
        text = (netlist / "bilkora_core.spice").read_text()
        found = re.search(r"(?m)^xleap\s+\S+\s+\S+\s+coil\s+l=(\S+)", text)
    else:
        text = (netlist / f"{stage}.spice").read_text()
        found = re.search(r"(?m)^\.subckt\s+\w+\s.*\ble=(\S+)", text)
    if not found:
        raise ValueError(f"no emitter inductance found for the stage {stage}")
    return float(found[1].lower().rstrip("h").replace("p", "e-12"))


def stage_matrices(job):
    stage, corner, folder, netlist = job
    inputs, outputs, emitters = STAGES[stage]
    nodes = [*inputs, *outputs, *emitters]
    y = nodal.nodal_matrix(BENCH.format(netlist=netlist), nodes, FREQUENCIES, corner,
                           folder=Path(folder) / f"{stage}_{corner}", name="nodal")

    # the coil now in place comes out, so the search adds its own
    admittance = 1 / condense.coil_impedance(present_inductance(stage, netlist), FREQUENCIES)
    for index in (4, 5):
        y[:, index, index] -= admittance
    return stage, corner, y


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bilkora.stability")
    parser.add_argument("--stages", nargs="*", default=list(STAGES))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "stability"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--netlist", default=str(NETLIST))
    options = parser.parse_args(arguments)

    jobs = [(stage, corner, options.folder, options.netlist) for stage in options.stages for corner in options.corners]
    with ProcessPoolExecutor(options.jobs) as pool:
        results = list(pool.map(stage_matrices, jobs))

    failed = False
    print("stage   present_pH  chosen_pH  gain_db  loss_db  worst")
    for stage in options.stages:
        stages = {}
        for name, corner, y in results:
            if name != stage:
                continue
            for mode in ("differential", "common"):
                stages[(corner, mode)] = condense.Stage(FREQUENCIES, y, (0, 1, 2, 3), (4, 5))
        try:
            choice = condense.search_emitter_inductance(stages, CANDIDATES)
        except condense.StabilityError as error:
            print(f"{stage:7s} {present_inductance(stage, options.netlist) * 1e12:9.0f}  none: {error}")
            failed = True
            continue
        print(f"{stage:7s} {present_inductance(stage, options.netlist) * 1e12:9.0f}  {choice.inductance * 1e12:9.0f}  "
              f"{choice.gain_db:7.2f}  {choice.gain_loss_db:7.2f}  K {choice.worst_k:.3f} |delta| "
              f"{choice.worst_delta:.3f} at {choice.worst_corner}, {choice.worst_mode}, "
              f"{choice.worst_frequency / 1e9:g} GHz")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
