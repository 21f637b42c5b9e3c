"""Draw the bias block: the reference row over its rsil, the vb bypass, and the fast-charge logic."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, POLY, PSD, TOPMETAL1, VIA1,  # noqa: E402
                  VIA2, VIA3, VIA4, Side, pcell)

NWELL = (31, 0)

# sizes, kept equal to netlist/bias.spice
REFERENCES = 3
EMITTER_W = 5.7
EMITTER_L = 0.5
BASE_W = 2.0
BASE_L = 1.6
BYPASS = 30.0
MOS = {
    # name: (device, w, l, ng)
    "xmcharge": ("pmos", 30.0, 0.2, 4),
    "xmph": ("pmos", 8.0, 0.13, 2),
    "xmpf": ("pmos", 2.0, 0.13, 1),
    "xmpp": ("pmos", 0.5, 0.13, 1),
    "xmpt": ("pmos", 1.0, 1.0, 1),
    "xmpi": ("pmos", 1.0, 0.13, 1),
    "xmpd": ("nmos", 2.0, 0.13, 1),
    "xmnf": ("nmos", 2.0, 0.13, 1),
    "xmnh": ("nmos", 2.0, 0.13, 1),
    "xmni": ("nmos", 0.5, 0.13, 1),
    "xmne": ("nmos", 2.0, 0.13, 1),
}

# reference row, um, with the emitters on y = 0
# Columns 1 to 3 are the reference devices over their rsil, column 4 the replica over its
# emitter switch, and every column has the same collector, base and emitter wiring.
PITCH = 8.0
FIRST = 46.0
BUS = (1.6, 4.0)
TAB = (1.01, 2.5)
STUB = 1.0
BASE_LINE = (-2.8, -2.0)
STRAP = 1.5
RSIL_Y = -5.0
PAD = (RSIL_Y + 0.57, -3.3)
GROUND_BUS = (-8.8, -5.8)

# bypass on the left, with the vb spine and the base resistor between it and the row
RING_WIDTH = 1.0
CAP_X = 3.0
CAP_Y = -26.0
PLATE_INSET = 0.51
SPINE = (35.0, 37.0)
STRAP_Y = (0.0, 4.0)
BASE_X = 39.5
BASE_Y = -1.6

# fast-charge logic under the row: PMOS hung from the vcc rail, Metal3 tracks, NMOS on the ring
RAIL = (-11.2, -10.0)
P_TOP = -11.9
TRACKS = {"gate": -21.6, "sense": -22.5, "fcb": -23.4, "fc": -24.3, "pd": -25.2}
TRACK_W = 0.5
N_TOP = -26.9
RING_BOTTOM = -30.2
PMOS_X = {"xmcharge": 39.5, "xmph": 45.0, "xmpf": 48.0, "xmpp": 51.0, "xmpt": 54.0, "xmpi": 58.0}
NMOS_X = {"xmpd": 39.5, "xmnf": 44.4, "xmnh": 45.9, "xmni": 58.0}
NWELL_X = (38.3, 60.4)
SENSE_X = 74.0
FC_X = 75.6
LINE = 0.6

TOP = 7.5
BOTTOM = RING_BOTTOM - 1.5
RIGHT = 79.5


def centre_x(column):
    return FIRST + column * PITCH


REPLICA = centre_x(REFERENCES)
DROP = ((centre_x(REFERENCES - 1) + REPLICA) / 2 - 0.6, (centre_x(REFERENCES - 1) + REPLICA) / 2 + 0.6)
ENTRY = centre_x((REFERENCES - 1) // 2)
CHARGE_DRAIN = P_TOP - MOS["xmcharge"][1] / MOS["xmcharge"][3] - 0.525
SWITCH_Y = PAD[0] + 0.03


def via(side, layer, x, y):
    side.rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Transistor:
    """A MOS PCell with its sources toward a rail on one side and its channel on the other.

    u runs from the active area's channel edge into the channel, v from its rail edge toward the
    rail. The strips and gate fingers are read from the PCell.
    """

    def __init__(self, side, cell, x, edge, toward):
        self.side = side
        self.toward = toward
        active = [p.bounding_box() for p in cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1])]
        (_, y0), (_, y1) = max(active, key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        height = y1 - y0
        strips = cell.get_polygons(layer=METAL1[0], datatype=METAL1[1])
        self.strips = sorted({round(p.bounding_box()[0][0], 3) + x for p in strips})
        fingers = cell.get_polygons(layer=POLY[0], datatype=POLY[1])
        self.fingers = sorted({(round(f.bounding_box()[0][0], 3) + x, round(f.bounding_box()[1][0], 3) + x)
                               for f in fingers})
        self.edge = edge
        if toward > 0:
            self.rail_edge = edge + height
            side.place(cell, x, edge)
        else:
            self.rail_edge = edge - height
            side.cell.add(gdstk.Reference(cell, (x, edge), x_reflection=True))

    def u(self, distance):
        return self.edge - distance if self.toward > 0 else self.edge + distance

    def v(self, distance):
        return self.rail_edge + distance if self.toward > 0 else self.rail_edge - distance

    def span(self, layer, x0, x1, a, b):
        self.side.rect(layer, x0, min(a, b), x1, max(a, b))

    def to_rail(self, index, rail_y):
        x = self.strips[index]
        self.span(METAL1, x, x + 0.16, self.rail_edge, rail_y)

    def drain(self, indices, single=True):
        """Join the channel ends of the given strips; return the via point on the bar."""
        xs = [self.strips[i] for i in indices]
        for x in xs:
            self.span(METAL1, x, x + 0.16, self.edge, self.u(0.75))
        self.span(METAL1, min(xs) - 0.07, max(xs) + 0.23, self.u(0.3), self.u(0.75))
        point = (max(xs) + 0.08, self.u(0.525))
        if single:
            via(self.side, VIA1, *point)
        return point

    def gate(self):
        """Join the fingers on the channel side and contact them left of the first one."""
        left = self.fingers[0][0] - 0.45
        for x0, x1 in self.fingers:
            self.span(POLY, x0, x1, self.edge, self.u(1.55))
        self.span(POLY, left, self.fingers[-1][1], self.u(1.15), self.u(1.55))
        x, y = left + 0.18, self.u(1.35)
        self.side.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.side.rect(METAL1, x - 0.18, y - 0.18, x + 0.18, y + 0.18)
        via(self.side, VIA1, x, y)
        return x, y


def link(side, point, name):
    """Metal2 from a Via1 point to its Metal3 track."""
    x, y = point
    track_y = TRACKS[name]
    side.rect(METAL2, x - 0.15, min(y, track_y) - 0.15, x + 0.15, max(y, track_y) + 0.15)
    via(side, VIA2, x, track_y)


def track(side, name, x0, x1):
    y = TRACKS[name]
    side.rect(METAL3, x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)


def draw_ring(side):
    for x0 in (0.5, RIGHT - 0.5 - RING_WIDTH):
        side.rect(ACTIV, x0, BOTTOM + 0.5, x0 + RING_WIDTH, TOP - 0.5)
        side.rect(PSD, x0 - 0.2, BOTTOM + 0.3, x0 + RING_WIDTH + 0.2, TOP - 0.3)
        side.rect(METAL1, x0, BOTTOM + 0.5, x0 + RING_WIDTH, TOP - 0.5)
        side.cuts(CONT, x0, BOTTOM + 0.5, x0 + RING_WIDTH, TOP - 0.5, pitch=0.5)
    for y0 in (BOTTOM + 0.5, TOP - 0.5 - RING_WIDTH):
        side.rect(ACTIV, 0.5, y0, RIGHT - 0.5, y0 + RING_WIDTH)
        side.rect(PSD, 0.3, y0 - 0.2, RIGHT - 0.3, y0 + RING_WIDTH + 0.2)
        side.rect(METAL1, 0.5, y0, RIGHT - 0.5, y0 + RING_WIDTH)
        side.cuts(CONT, 0.5 + RING_WIDTH + 0.2, y0, RIGHT - 0.5 - RING_WIDTH - 0.2, y0 + RING_WIDTH, pitch=0.5)


def draw_column(side, hbt, centre):
    side.place(hbt, centre, 0.0)

    # collector up to Metal3
    side.rect(METAL1, centre - 0.9, TAB[0], centre + 0.9, TAB[1])
    side.cuts(VIA1, centre - 0.9, BUS[0], centre + 0.9, TAB[1])
    side.stack(METAL2, METAL3, centre - 1.2, BUS[0], centre + 1.2, BUS[1])

    # emitter down to the pad of its rsil or switch
    # The strap is in series with the rsil and the extraction gives it no resistance, so it is
    # short and stacked on three metals (0.03 ohm against the rsil's 2.19 ohm).
    side.cuts(VIA2, centre - 0.7, -0.75, centre + 0.7, 0.74, pitch=0.45)
    side.stack(METAL3, METAL5, centre - STRAP, PAD[1] - 0.8, centre + STRAP, 0.8)
    side.rect(METAL3, centre - 2.83, PAD[0], centre + 2.83, PAD[1])

    # base stub down to the base line
    side.rect(METAL1, centre - STUB, BASE_LINE[0], centre + STUB, -1.1)
    side.rect(METAL2, centre - STUB, BASE_LINE[0], centre + STUB, -1.6)
    side.cuts(VIA1, centre - STUB, BASE_LINE[0], centre + STUB, -1.6)


def draw_reference(side, hbt, resistor, base):
    for column in range(REFERENCES):
        centre = centre_x(column)
        draw_column(side, hbt, centre)

        # rsil: upper head up to the emitter pad, lower head down to the ground bus
        side.place(resistor, centre - EMITTER_W / 2, RSIL_Y)
        side.rect(METAL1, centre - 2.83, PAD[0], centre + 2.83, PAD[1])
        side.cuts(VIA1, centre - 2.83, PAD[1] - 0.8, centre + 2.83, PAD[1])
        side.stack(METAL2, METAL3, centre - 2.83, PAD[1] - 0.8, centre + 2.83, PAD[1])
        side.rect(METAL1, centre - 2.83, GROUND_BUS[1], centre + 2.83, RSIL_Y - 0.07)

    # vb bus over the collectors, from the spine to the replica's base drop
    # The base currents of every stage leave along it, so it is stacked on three metals. Its cut
    # arrays stop short of the entry's and the spine's stacks, which have their own.
    for layer in (METAL3, METAL4, METAL5):
        side.rect(layer, SPINE[0], BUS[0], DROP[1], BUS[1])
    for x0, x1 in ((SPINE[1] + 0.3, ENTRY - 1.8), (ENTRY + 1.8, DROP[1])):
        side.cuts(VIA3, x0, BUS[0], x1, BUS[1])
        side.cuts(VIA4, x0, BUS[0], x1, BUS[1])
    side.rect(METAL3, DROP[0], BASE_LINE[0], DROP[1], BUS[0])
    side.rect(METAL2, BASE_X, BASE_LINE[0], centre_x(REFERENCES - 1) + STUB, BASE_LINE[1])

    # iref entry on the top edge, over the middle device
    side.stack(METAL3, TOPMETAL1, ENTRY - 1.5, BUS[1], ENTRY + 1.5, TOP - 0.5)

    # base resistor: upper head to the bus, lower head to the base line
    side.place(base, BASE_X, BASE_Y)
    side.rect(METAL1, BASE_X + 0.02, BASE_Y + 1.73, BASE_X + BASE_W - 0.02, BUS[1])
    side.stack(METAL1, METAL3, BASE_X + 0.02, BUS[0], BASE_X + BASE_W - 0.02, BUS[1])
    side.rect(METAL1, BASE_X + 0.02, BASE_LINE[0], BASE_X + BASE_W - 0.02, BASE_Y - 0.13)
    side.cuts(VIA1, BASE_X + 0.02, BASE_LINE[0], BASE_X + BASE_W - 0.02, BASE_LINE[1])

    # ground bus under the rsil row, with the gnd port over the middle device
    # The emitter currents return along it, so it is stacked up to TopMetal1 where the logic's
    # verticals do not cross it.
    side.rect(METAL1, SPINE[1] + 1.0, GROUND_BUS[0], RIGHT - 0.5, GROUND_BUS[1])
    side.stack(METAL1, TOPMETAL1, SPINE[1] + 1.0, GROUND_BUS[0], SENSE_X - 1.0, GROUND_BUS[1])
    side.rect(METAL2, SENSE_X - 1.0, GROUND_BUS[0], RIGHT - 0.5, GROUND_BUS[1])
    side.cuts(VIA1, SENSE_X - 0.7, GROUND_BUS[0], RIGHT - 0.5, GROUND_BUS[1])


def draw_replica(side, hbt, switch):
    draw_column(side, hbt, REPLICA)

    # base on vb through the drop, collector out to the sense line
    side.rect(METAL2, DROP[0], BASE_LINE[0], REPLICA + STUB, BASE_LINE[1])
    side.cuts(VIA2, DROP[0], BASE_LINE[0], DROP[1], BASE_LINE[1])
    side.rect(METAL3, REPLICA + 1.2, BUS[1] - 1.0, SENSE_X + LINE, BUS[1])
    side.rect(METAL3, SENSE_X, TRACKS["sense"] - TRACK_W / 2, SENSE_X + LINE, BUS[1])

    # emitter switch turned on its side in the rsil's place: drain up, source down
    side.cell.add(gdstk.Reference(switch, (REPLICA - 1.0, SWITCH_Y), rotation=-1.5707963267948966))
    side.rect(METAL1, REPLICA - 1.0, SWITCH_Y - 0.23, REPLICA + 1.0, PAD[1])
    side.cuts(VIA1, REPLICA - 1.0, PAD[1] - 0.8, REPLICA + 1.0, PAD[1])
    side.stack(METAL2, METAL3, REPLICA - 1.0, PAD[1] - 0.8, REPLICA + 1.0, PAD[1])
    side.rect(METAL1, REPLICA - 1.0, GROUND_BUS[1], REPLICA + 1.0, SWITCH_Y - 0.58)

    # its gate out to the right and down to the fc track
    gate_y = SWITCH_Y - 0.405
    side.rect(POLY, REPLICA + 1.18, gate_y - 0.065, REPLICA + 1.6, gate_y + 0.065)
    side.rect(POLY, REPLICA + 1.5, gate_y - 0.18, REPLICA + 1.86, gate_y + 0.18)
    side.rect(CONT, REPLICA + 1.6, gate_y - 0.08, REPLICA + 1.76, gate_y + 0.08)
    side.rect(METAL1, REPLICA + 1.5, gate_y - 0.18, REPLICA + 1.86, gate_y + 0.18)
    via(side, VIA1, REPLICA + 1.68, gate_y)
    side.rect(METAL2, REPLICA + 1.5, gate_y - 0.18, FC_X + LINE, gate_y + 0.18)
    side.cuts(VIA2, FC_X, gate_y - 0.3, FC_X + LINE, gate_y + 0.3)
    side.rect(METAL2, FC_X, gate_y - 0.3, FC_X + LINE, gate_y + 0.3)
    side.rect(METAL3, FC_X, TRACKS["fc"] - TRACK_W / 2, FC_X + LINE, gate_y + 0.3)


def draw_bypass(side, capacitor):
    side.place(capacitor, CAP_X, CAP_Y)

    # bottom plate to the ring
    side.rect(METAL5, 0.5, CAP_Y - 0.6, CAP_X - 0.6, CAP_Y + BYPASS + 0.6)
    side.stack(METAL1, METAL5, 0.5, CAP_Y + 2.0, 0.5 + RING_WIDTH, CAP_Y + BYPASS - 2.0)

    # top plate out to the vb port on the left edge and over to the spine on the right
    middle = CAP_Y + BYPASS / 2
    side.rect(TOPMETAL1, 0.5, middle - 3.0, CAP_X + 1.0, middle + 3.0)
    side.rect(TOPMETAL1, CAP_X + BYPASS - 1.0, STRAP_Y[0], SPINE[1], STRAP_Y[1])
    side.stack(METAL3, TOPMETAL1, SPINE[0], STRAP_Y[0], SPINE[1], STRAP_Y[1])
    side.rect(METAL3, SPINE[0], N_TOP + 0.2, SPINE[1], BUS[1])
    side.label("vb", TOPMETAL1, 1.5, middle)


def draw_logic(side, mos):
    # vcc rail over an n-tap along the top of the PMOS row
    side.rect(NWELL, NWELL_X[0], P_TOP - 8.2, NWELL_X[1], RAIL[1] + 0.6)
    side.rect(ACTIV, NWELL_X[0] + 0.5, RAIL[0] + 0.1, NWELL_X[1] - 0.5, RAIL[1] - 0.1)
    side.cuts(CONT, NWELL_X[0] + 0.5, RAIL[0] + 0.1, NWELL_X[1] - 0.5, RAIL[1] - 0.1, pitch=0.5)
    side.rect(METAL1, NWELL_X[0] + 0.3, RAIL[0], RIGHT - 2.0, RAIL[1])
    side.stack(METAL1, METAL2, NWELL_X[0] + 0.3, RAIL[0], RIGHT - 2.0, RAIL[1])
    side.rect(METAL2, RIGHT - 2.0, RAIL[0], RIGHT - 0.5, RAIL[1])

    devices = {}
    for name, x in PMOS_X.items():
        devices[name] = Transistor(side, mos[name], x, P_TOP - MOS[name][1] / MOS[name][3], 1)
        for index in range(0, len(devices[name].strips), 2):
            devices[name].to_rail(index, RAIL[0] + 0.1)
    for name, x in NMOS_X.items():
        devices[name] = Transistor(side, mos[name], x, N_TOP, -1)

    # charge source: both drains along a Metal2 bar to the spine
    charge = devices["xmcharge"]
    drains = list(range(1, len(charge.strips), 2))
    point = charge.drain(drains, single=False)
    side.cuts(VIA1, charge.strips[drains[0]] - 0.07, charge.u(0.75), point[0] + 0.15, charge.u(0.3))
    side.rect(METAL2, SPINE[0], charge.u(0.75), point[0] + 0.15, charge.u(0.3))
    side.cuts(VIA2, SPINE[0], charge.u(0.75), SPINE[1], charge.u(0.3))
    link(side, charge.gate(), "gate")

    # the rest of the PMOS row
    for name, drain_net, gate_net in (("xmph", "gate", "sense"), ("xmpf", "gate", "fc"), ("xmpp", "sense", "fc"),
                                      ("xmpt", "sense", "fcb"), ("xmpi", "fcb", "fc")):
        device = devices[name]
        link(side, device.drain(list(range(1, len(device.strips), 2))), drain_net)
        link(side, device.gate(), gate_net)

    # power-down switch, drain to the spine
    down = devices["xmpd"]
    down.to_rail(0, RING_BOTTOM)
    x, y = down.drain([1])
    side.rect(METAL2, SPINE[0], y - 0.2, x + 0.15, y + 0.2)
    via(side, VIA2, SPINE[0] + 1.0, y)
    link(side, down.gate(), "pd")

    # charge gate's series pair, joined at mid under the row
    low, high = devices["xmnf"], devices["xmnh"]
    low.to_rail(0, RING_BOTTOM)
    for device, index in ((low, 1), (high, 0)):
        x = device.strips[index]
        device.span(METAL1, x, x + 0.16, device.rail_edge, device.v(0.6))
    side.rect(METAL1, low.strips[1], low.v(0.25), high.strips[0] + 0.16, low.v(0.6))
    link(side, low.gate(), "fc")
    link(side, high.drain([1]), "gate")
    link(side, high.gate(), "sense")

    # gate inverter
    inverter = devices["xmni"]
    inverter.to_rail(0, RING_BOTTOM)
    link(side, inverter.drain([1]), "fcb")
    link(side, inverter.gate(), "fc")

    # tracks, with fc and pd out to the right edge
    track(side, "gate", PMOS_X["xmcharge"] - 0.3, PMOS_X["xmpf"] + 1.0)
    track(side, "sense", PMOS_X["xmph"] - 0.3, SENSE_X + LINE)
    track(side, "fcb", PMOS_X["xmpt"] - 0.3, PMOS_X["xmpi"] + 1.0)
    track(side, "fc", NMOS_X["xmnf"] - 0.3, RIGHT - 1.0)
    track(side, "pd", NMOS_X["xmpd"] - 0.3, RIGHT - 1.0)
    for name in ("fc", "pd"):
        y = TRACKS[name]
        side.cuts(VIA2, RIGHT - 2.5, y - TRACK_W / 2, RIGHT - 1.0, y + TRACK_W / 2)
        side.rect(METAL2, RIGHT - 2.5, y - TRACK_W / 2, RIGHT - 0.5, y + TRACK_W / 2)


def build(out):
    library = gdstk.Library("bilkora_bias", unit=1e-6, precision=1e-9)
    hbt = pcell("npn13G2", "bias_device", Nx="1")
    resistor = pcell("rsil", "bias_emitter", w=f"{EMITTER_W}u", l=f"{EMITTER_L}u")
    base = pcell("rppd", "bias_base", w=f"{BASE_W}u", l=f"{BASE_L}u", b="0")
    capacitor = pcell("cmim", "bias_bypass", w=f"{BYPASS}u", l=f"{BYPASS}u")
    mos = {name: pcell(device, f"bias_{name}", w=f"{w}u", l=f"{l}u", ng=str(ng))
           for name, (device, w, l, ng) in MOS.items()}

    top = gdstk.Cell("bias")
    side = Side(top, False)
    draw_ring(side)
    draw_reference(side, hbt, resistor, base)
    draw_replica(side, hbt, mos["xmne"])
    draw_bypass(side, capacitor)
    draw_logic(side, mos)

    # ports; vb is labelled again at the iref entry, and gnd where the emitter currents leave
    side.label("vb", TOPMETAL1, ENTRY, TOP - 1.5)
    side.label("gnd", TOPMETAL1, ENTRY, (GROUND_BUS[0] + GROUND_BUS[1]) / 2)
    side.label("vcc", METAL2, RIGHT - 1.0, (RAIL[0] + RAIL[1]) / 2)
    side.label("fc", METAL2, RIGHT - 1.0, TRACKS["fc"])
    side.label("pd", METAL2, RIGHT - 1.0, TRACKS["pd"])

    library.add(top, hbt, resistor, base, capacitor, *mos.values())
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library.write_gds(out)
    return top


def wiring():
    """Rows of (part, metals, length, width) in um for the wires that carry bias or signal current."""
    bus = BUS[1] - BUS[0]
    spine = SPINE[1] - SPINE[0]
    plate = BYPASS - 2 * PLATE_INSET
    ground = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
    return [
        ("vb bus, iref entry to an outer collector", ("Metal3", "Metal4", "Metal5"), PITCH, bus),
        ("vb bus, first collector to the spine", ("Metal3", "Metal4", "Metal5"), centre_x(0) - SPINE[1], bus),
        ("vb strap, spine to the top plate", ("TopMetal1",), SPINE[1] - (CAP_X + BYPASS - PLATE_INSET),
         STRAP_Y[1] - STRAP_Y[0]),
        ("top plate, strap to the vb port", ("TopMetal1",), plate, plate),
        ("vb port strap", ("TopMetal1",), CAP_X + PLATE_INSET - 0.5, 6.0),
        ("spine, bus to the charge source", ("Metal3",), BUS[0] - CHARGE_DRAIN, spine),
        ("spine, charge source to the power-down switch", ("Metal3",), CHARGE_DRAIN - (N_TOP + 0.525), spine),
        ("emitter strap, each device", ("Metal3", "Metal4", "Metal5"), -(PAD[1] - 0.4), 2 * STRAP),
        ("ground bus, outer device to the gnd port", ground, PITCH, GROUND_BUS[1] - GROUND_BUS[0]),
        ("base line, base resistor to the far base", ("Metal2",), centre_x(REFERENCES - 1) - BASE_X - BASE_W / 2,
         BASE_LINE[1] - BASE_LINE[0]),
        ("replica base drop, vb bus to the base line", ("Metal3",), BUS[0] - BASE_LINE[0], DROP[1] - DROP[0]),
        ("sense line, replica collector to the comparator", ("Metal3",),
         (SENSE_X - REPLICA) + (BUS[1] - TRACKS["sense"]) + (SENSE_X - PMOS_X["xmph"]), LINE),
        ("vcc rail, port to the charge source", ("Metal1", "Metal2"), RIGHT - 1.0 - PMOS_X["xmcharge"],
         RAIL[1] - RAIL[0]),
    ]


def print_wiring():
    import estimate

    print("| Part | Metal | Length (um) | Width (um) | L (pH) | R (ohm) |")
    print("|---|---|---|---|---|---|")
    for name, layers, length, width, inductance, resistance in estimate.table(wiring()):
        print(f"| {name} | {layers} | {length:.1f} | {width:.1f} | {inductance:.1f} | {resistance:.4f} |")


if __name__ == "__main__":
    if sys.argv[1:] == ["--wiring"]:
        print_wiring()
    else:
        build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds")
