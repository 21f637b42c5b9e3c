"""Emitter-inductance search on each stage of bilkora_core and bilkora4_core, taken with its own windings."""

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from bilkora import condense, nodal, spice

NETLIST = spice.ROOT / "netlist"
CORNERS = tuple(spice.corners())
FREQUENCIES = np.linspace(1e9, 120e9, 120)
# An emitter's own vias and ground return come to about 5 pH, so no candidate is smaller.
CANDIDATES = np.arange(5, 101, 5) * 1e-12

# Each stage is taken with its own windings and bias feed, and nothing else. The far
# sides of those windings are left open, so the stage's K holds whatever drives or
# loads it, and only the windings' own loss helps at low frequency. The two power
# units share the splitter and the balun, so power unit b stays in power unit a's
# circuit and both get the candidate coil.
COMMON = """
.include {netlist}/{core}.spice
.param vlogic=1.2
vcc vcc 0 dc {{vdd}}
vfc fcdrive 0 dc 0
rfc fcdrive fc 1k
vpd pddrive 0 dc 0
rpd pddrive pd 1k
{bias}
{feeds}
"""

BIAS = """
biref 0 vb i={3m/300.15}*(temper+273.15)
xbias vb fc pd vcc 0 bias
"""
FEEDS = ("xfin", "xfdrv", "xfa", "xfb")

# Both bias blocks are taken, joined by iref's two routes and the vb strap as in bilkora4_core,
# on the four-way bench's 6 mA reference.
BIAS4 = """
biref 0 iref i={6m/300.15}*(temper+273.15)
rroute1 iref vb1 0.114
rroute2 iref vb2 0.114
rjoin vb1 vb2 0.1
xbias1 vb1 fc pd vcc 0 bias
xbias2 vb2 fc pd vcc 0 bias
"""
FEEDS4 = ("xfin1", "xfin2", "xfdrv1", "xfdrv2", "xfa1", "xfa2", "xfb1", "xfb2")

# core, bias and feeds of each version
TWO_WAY = ("bilkora_core", BIAS, FEEDS)
FOUR_WAY = ("bilkora4_core", BIAS4, FEEDS4)

# stage: circuit, input pair, output pair, emitter pair
STAGES = {
    "pre": ("""
xin rfin inp inn ctin 0 inbalun
xpre inp inn prep pren pep pen 0 pre
xlpep pep 0 coil l={present}
xlpen pen 0 coil l={present}
xinter prep pren vcc drvp drvn ctdrv 0 interstage
""", ("inp", "inn"), ("prep", "pren"), ("pep", "pen")),
    "driver": ("""
xinter prep pren vcc drvp drvn ctdrv 0 interstage
xdrv drvp drvn dcp dcn dep den 0 driver
xldep dep 0 coil l={present}
xlden den 0 coil l={present}
xsplit dcp dcn vcc ap an cta bp bn ctb 0 splitter
""", ("drvp", "drvn"), ("dcp", "dcn"), ("dep", "den")),
    "pu": ("""
xsplit dcp dcn vcc ap an cta bp bn ctb 0 splitter
xpua ap an oap oan eap ean pd 0 pu
xpub bp bn obp obn ebp ebn pd 0 pu
xleap eap 0 coil l={present}
xlean ean 0 coil l={present}
xlebp ebp 0 coil l={present}
xlebn ebn 0 coil l={present}
xbalun oap oan obp obn vcc rfout 0 balun
""", ("ap", "an"), ("oap", "oan"), ("eap", "ean", "ebp", "ebn")),

    # The four-way's two pre-drivers share inbalun4 and its four power units share balun4, so
    # each stage holds all of them, and all get the candidate coil. Its driver stage is the
    # two-way's exactly (the same interstage, driver and splitter), so it has no stage here.
    "pre4": ("""
xin rfin inp1 inn1 ctin1 inp2 inn2 ctin2 0 inbalun4
xpre1 inp1 inn1 prep1 pren1 pep1 pen1 0 pre
xpre2 inp2 inn2 prep2 pren2 pep2 pen2 0 pre
xlpep1 pep1 0 coil l={present}
xlpen1 pen1 0 coil l={present}
xlpep2 pep2 0 coil l={present}
xlpen2 pen2 0 coil l={present}
xinter1 prep1 pren1 vcc drvp1 drvn1 ctdrv1 0 interstage
xinter2 prep2 pren2 vcc drvp2 drvn2 ctdrv2 0 interstage
""", ("inp1", "inn1"), ("prep1", "pren1"), ("pep1", "pen1", "pep2", "pen2")),
    "pu4": ("""
xsplit1 dcp1 dcn1 vcc a1p a1n cta1 b1p b1n ctb1 0 splitter
xsplit2 dcp2 dcn2 vcc a2p a2n cta2 b2p b2n ctb2 0 splitter
xpua1 a1p a1n oa1p oa1n ea1p ea1n pd 0 pu
xpub1 b1p b1n ob1p ob1n eb1p eb1n pd 0 pu
xpua2 a2p a2n oa2p oa2n ea2p ea2n pd 0 pu
xpub2 b2p b2n ob2p ob2n eb2p eb2n pd 0 pu
xlea1p ea1p 0 coil l={present}
xlea1n ea1n 0 coil l={present}
xleb1p eb1p 0 coil l={present}
xleb1n eb1n 0 coil l={present}
xlea2p ea2p 0 coil l={present}
xlea2n ea2n 0 coil l={present}
xleb2p eb2p 0 coil l={present}
xleb2n eb2n 0 coil l={present}
xbalun oa1p oa1n ob1p ob1n oa2p oa2n ob2p ob2n vcc rfout 0 balun4
""", ("a1p", "a1n"), ("oa1p", "oa1n"), ("ea1p", "ea1n", "eb1p", "eb1n", "ea2p", "ea2n", "eb2p", "eb2n")),
}


def centre_tap_feeds(netlist=NETLIST, core="bilkora_core", names=FEEDS):
    """The centre-tap feed lines of a core netlist, with its gnd port tied to 0."""
    text = re.sub(r"\n\+", " ", (Path(netlist) / f"{core}.spice").read_text())
    lines = []
    for name in names:
        found = re.findall(rf"(?mi)^{name}\s.*$", text)
        if len(found) != 1:
            raise ValueError(f"expected one line for the feed {name} in {core}.spice, found {len(found)}")
        words = found[0].split(";", 1)[0].split()
        lines.append(" ".join("0" if word == "gnd" else word for word in words))
    return "\n".join(lines)


def present_inductance(stage, netlist=NETLIST):
    """The emitter inductance now in the netlist, so that it can be taken out of the matrix."""
    netlist = Path(netlist)
    name = {"pre": "emitter_pre", "driver": "emitter_driver", "pu": "emitter",
            "pre4": "emitter_pre4", "pu4": "emitter"}[stage]
    text = (netlist / "emitter.spice").read_text()
    block = re.search(rf"(?ms)^\.subckt\s+{name}\s.*?^\.ends", text)
    found = block and re.search(r"(?m)^xcoil\s+\S+\s+\S+\s+coil\s+l=(\S+)", block[0])
    if not found:
        raise ValueError(f"no emitter inductance found for the stage {stage}")
    return float(found[1].lower().rstrip("h").replace("p", "e-12"))


def deck_head(stage, netlist=NETLIST):
    """Supply, bias and centre-tap feeds of the core that the stage belongs to."""
    core, bias, feeds = FOUR_WAY if stage in ("pre4", "pu4") else TWO_WAY
    return COMMON.format(netlist=netlist, core=core, bias=bias.strip(),
                         feeds=centre_tap_feeds(netlist, core, feeds))


def stage_matrices(job):
    stage, corner, folder, netlist = job
    circuit, inputs, outputs, emitters = STAGES[stage]
    nodes = [*inputs, *outputs, *emitters]
    present = present_inductance(stage, netlist)
    body = deck_head(stage, netlist) + circuit.format(present=present)
    y = nodal.nodal_matrix(body, nodes, FREQUENCIES, corner,
                           folder=Path(folder) / f"{stage}_{corner}", name="nodal")

    # the coil now in place comes out, so the search adds its own
    admittance = 1 / condense.coil_impedance(present, FREQUENCIES)
    for index in range(4, len(nodes)):
        y[:, index, index] -= admittance
    return stage, corner, y


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bilkora.stability")
    parser.add_argument("--stages", nargs="*", default=list(STAGES))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "stability"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--extracted", action="store_true",
                        help="take the drawn blocks' extractions in place of their schematics")
    options = parser.parse_args(arguments)
    if options.extracted:
        options.netlist = str(spice.extracted_netlist(Path(options.folder) / "netlist"))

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
                stages[(corner, mode)] = condense.Stage(FREQUENCIES, y, (0, 1, 2, 3), tuple(range(4, y.shape[1])))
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
