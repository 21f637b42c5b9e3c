"""Draw the bias block: the reference row with its rsil column, the vb bypass, and the fast-charge logic."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL5, POLY, PSD, TOPMETAL1, VIA1, VIA2,  # noqa: E402
                  Side, pcell)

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
# emitter switch; every column has the same collector, base and emitter wiring.
PITCH = 8.0
FIRST = 46.0
BUS = (1.6, 4.0)
TAB = (1.01, 2.5)
STUB = 1.0
BASE_LINE = (-2.8, -2.0)
STRAP = 0.9
RSIL_Y = -5.0
EMITTER_PAD = (RSIL_Y + 0.57, -3.3)
GROUND_BUS = (-8.8, -5.8)

# left side: the bypass, the vb spine beside it, the base resistor
RING_WIDTH = 1.0
CAP_X = 3.0
CAP_Y = -26.0
SPINE = (35.0, 37.0)
STRAP_Y = (0.0, 4.0)
BASE_X = 39.5
BASE_Y = -1.6

# fast-charge logic under the row, PMOS on vcc above a channel of Metal3 tracks, NMOS below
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


def via(side, layer, x, y):
    side.rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Transistor:
    """A MOS PCell with its sources toward a rail on one side and a channel on the other.

    Local u runs from the channel edge of the active area into the channel; strips and fingers
    are read from the PCell itself.
    """

    def __init__(self, side, cell, x, y_edge, toward):
        self.side = side
        self.toward = toward
        polygons = cell.get_polygons(layer=METAL1[0], datatype=METAL1[1])
        active = [p.bounding_box() for p in cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1])]
        (_, y0), (_, y1) = max(active, key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        self.width = y1 - y0
        self.strips = sorted({round(p.bounding_box()[0][0], 3) + x for p in polygons})
        fingers = cell.get_polygons(layer=POLY[0], datatype=POLY[1])
        self.fingers = sorted({(round(f.bounding_box()[0][0], 3) + x, round(f.bounding_box()[1][0], 3) + x)
                               for f in fingers})
        # channel below (PMOS, rail above) or above (NMOS, rail below)
        if toward > 0:
            origin = y_edge
            self.edge, self.rail_edge = y_edge, y_edge + self.width
            side.place(cell, x, origin)
        else:
            origin = y_edge
            self.edge, self.rail_edge = y_edge, y_edge - self.width
            side.cell.add(gdstk.Reference(cell, (x, origin), x_reflection=True))

    def u(self, distance):
        return self.edge - distance if self.toward > 0 else self.edge + distance

    def v(self, distance):
        return self.rail_edge + distance if self.toward > 0 else self.rail_edge - distance

    def span(self, layer, x0, x1, a, b):
        ya, yb = sorted((a, b))
        self.side.rect(layer, x0, ya, x1, yb)

    def to_rail(self, index, rail_y):
        x = self.strips[index]
        self.span(METAL1, x, x + 0.16, self.rail_edge, rail_y)

    def drain(self, indices, single=True):
        """Join the channel ends of the given strips and return the via point on the bar."""
        xs = [self.strips[i] for i in indices]
        for x in xs:
            self.span(METAL1, x, x + 0.16, self.edge, self.u(0.75))
        self.span(METAL1, min(xs) - 0.07, max(xs) + 0.23, self.u(0.3), self.u(0.75))
        point = (max(xs) + 0.08, self.u(0.525))
        if single:
            via(self.side, VIA1, *point)
        return point

    def gate(self):
        """Poly fingers joined on the channel side, contacted left of the first one."""
        left = self.fingers[0][0] - 0.45
        for x0, x1 in self.fingers:
            self.span(POLY, x0, x1, self.edge, self.u(1.55))
        self.span(POLY, left, self.fingers[-1][1], self.u(1.15), self.u(1.55))
        centre = (left + 0.18, self.u(1.35))
        self.side.rect(CONT, centre[0] - 0.08, centre[1] - 0.08, centre[0] + 0.08, centre[1] + 0.08)
        self.side.rect(METAL1, centre[0] - 0.18, centre[1] - 0.18, centre[0] + 0.18, centre[1] + 0.18)
        via(self.side, VIA1, *centre)
        return centre


def link(side, point, track_y):
    """Metal2 from a Via1 point to a Metal3 track, with the Via2 at the track."""
    x, y = point
    top, bottom = max(y, track_y) + 0.15, min(y, track_y) - 0.15
    side.rect(METAL2, x - 0.15, bottom, x + 0.15, top)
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
    """One device with its collector stack, emitter strap and base stub; the same in every column."""
    side.place(hbt, centre, 0.0)

    # collector up to Metal3
    side.rect(METAL1, centre - 0.9, TAB[0], centre + 0.9, TAB[1])
    side.cuts(VIA1, centre - 0.9, BUS[0], centre + 0.9, TAB[1])
    side.stack(METAL2, METAL3, centre - 1.2, BUS[0], centre + 1.2, BUS[1])

    # emitter down on Metal3 to the pad of its resistor or switch
    side.cuts(VIA2, centre - 0.7, -0.75, centre + 0.7, 0.74, pitch=0.45)
    side.rect(METAL3, centre - STRAP, EMITTER_PAD[0], centre + STRAP, 0.8)
    side.rect(METAL3, centre - 2.83, EMITTER_PAD[0], centre + 2.83, EMITTER_PAD[1])

    # base stub down to the base line
    side.rect(METAL1, centre - STUB, BASE_LINE[0], centre + STUB, -1.1)
    side.rect(METAL2, centre - STUB, BASE_LINE[0], centre + STUB, -1.6)
    side.cuts(VIA1, centre - STUB, BASE_LINE[0], centre + STUB, -1.6)


def draw_reference(side, hbt, resistor):
    for column in range(REFERENCES):
        centre = centre_x(column)
        draw_column(side, hbt, centre)

        # rsil under the device: upper head to the emitter strap, lower head to the ground bus
        side.place(resistor, centre - EMITTER_W / 2, RSIL_Y)
        side.rect(METAL1, centre - 2.83, EMITTER_PAD[0], centre + 2.83, EMITTER_PAD[1])
        side.cuts(VIA1, centre - 2.83, EMITTER_PAD[1] - 0.8, centre + 2.83, EMITTER_PAD[1])
        side.stack(METAL2, METAL3, centre - 2.83, EMITTER_PAD[1] - 0.8, centre + 2.83, EMITTER_PAD[1])
        side.rect(METAL1, centre - 2.83, GROUND_BUS[1], centre + 2.83, RSIL_Y - 0.07)

    # vb bus over the collectors, from the spine to the replica's base drop
    side.rect(METAL3, SPINE[0], BUS[0], DROP[1], BUS[1])
    side.rect(METAL3, DROP[0], BASE_LINE[0], DROP[1], BUS[0])
    side.rect(METAL2, BASE_X, BASE_LINE[0], centre_x(REFERENCES - 1) + STUB, BASE_LINE[1])

    # iref entry on the top edge, over the middle device
    side.stack(METAL3, TOPMETAL1, ENTRY - 1.5, BUS[1], ENTRY + 1.5, TOP - 0.5)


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
    draw_reference(side, hbt, resistor)
    draw_rest(side, hbt, base, capacitor, mos)

    library.add(top, hbt, resistor, base, capacitor, *mos.values())
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library.write_gds(out)
    return top


def draw_rest(side, hbt, base, capacitor, mos):
    # base resistor: upper head to the bus, lower head to the base line
    side.place(base, BASE_X, BASE_Y)
    side.rect(METAL1, BASE_X + 0.02, BASE_Y + 1.73, BASE_X + BASE_W - 0.02, BUS[1])
    side.stack(METAL1, METAL3, BASE_X + 0.02, BUS[0], BASE_X + BASE_W - 0.02, BUS[1])
    side.rect(METAL1, BASE_X + 0.02, BASE_LINE[0], BASE_X + BASE_W - 0.02, BASE_Y - 0.13)
    side.cuts(VIA1, BASE_X + 0.02, BASE_LINE[0], BASE_X + BASE_W - 0.02, BASE_LINE[1])

    # replica column: same wiring, its emitter switch in place of the rsil
    draw_column(side, hbt, REPLICA)
    side.rect(METAL2, DROP[0], BASE_LINE[0], REPLICA + STUB, BASE_LINE[1])
    side.cuts(VIA2, DROP[0], BASE_LINE[0], DROP[1], BASE_LINE[1])
    side.rect(METAL3, REPLICA + 1.2, BUS[1] - 1.0, SENSE_X + LINE, BUS[1])
    side.rect(METAL3, SENSE_X, TRACKS["sense"] - TRACK_W / 2, SENSE_X + LINE, BUS[1])
    switch_y = EMITTER_PAD[0] + 0.03
    side.cell.add(gdstk.Reference(mos["xmne"], (REPLICA - 1.0, switch_y), rotation=-1.5707963267948966))
    side.rect(METAL1, REPLICA - 1.0, switch_y - 0.23, REPLICA + 1.0, EMITTER_PAD[1])
    side.cuts(VIA1, REPLICA - 1.0, EMITTER_PAD[1] - 0.8, REPLICA + 1.0, EMITTER_PAD[1])
    side.stack(METAL2, METAL3, REPLICA - 1.0, EMITTER_PAD[1] - 0.8, REPLICA + 1.0, EMITTER_PAD[1])
    side.rect(METAL1, REPLICA - 1.0, GROUND_BUS[1], REPLICA + 1.0, switch_y - 0.58)
    gate_y = switch_y - 0.405
    side.rect(POLY, REPLICA + 1.18, gate_y - 0.065, REPLICA + 1.6, gate_y + 0.065)
    side.rect(POLY, REPLICA + 1.5, gate_y - 0.18, REPLICA + 1.86, gate_y + 0.18)
    side.rect(CONT, REPLICA + 1.6, gate_y - 0.08, REPLICA + 1.76, gate_y + 0.08)
    side.rect(METAL1, REPLICA + 1.5, gate_y - 0.18, REPLICA + 1.86, gate_y + 0.18)
    via(side, VIA1, REPLICA + 1.68, gate_y)
    side.rect(METAL2, REPLICA + 1.5, gate_y - 0.18, FC_X + LINE, gate_y + 0.18)
    side.cuts(VIA2, FC_X, gate_y - 0.3, FC_X + LINE, gate_y + 0.3)
    side.rect(METAL2, FC_X, gate_y - 0.3, FC_X + LINE, gate_y + 0.3)
    side.rect(METAL3, FC_X, TRACKS["fc"] - TRACK_W / 2, FC_X + LINE, gate_y + 0.3)

    # ground bus under the rsil row, with the gnd port over the middle reference
    side.rect(METAL1, SPINE[1] + 1.0, GROUND_BUS[0], RIGHT - 0.5, GROUND_BUS[1])
    side.stack(METAL1, METAL3, SPINE[1] + 1.0, GROUND_BUS[0], SENSE_X - 1.0, GROUND_BUS[1])
    side.rect(METAL2, SENSE_X - 1.0, GROUND_BUS[0], RIGHT - 0.5, GROUND_BUS[1])
    side.cuts(VIA1, SENSE_X - 0.7, GROUND_BUS[0], RIGHT - 0.5, GROUND_BUS[1])
    side.stack(METAL3, TOPMETAL1, ENTRY - 1.5, GROUND_BUS[0], ENTRY + 1.5, GROUND_BUS[1])

    # bypass: bottom plate to the ring, top plate to the vb port and the spine
    side.place(capacitor, CAP_X, CAP_Y)
    side.rect(METAL5, 0.5, CAP_Y - 0.6, CAP_X - 0.6, CAP_Y + BYPASS + 0.6)
    side.stack(METAL1, METAL5, 0.5, CAP_Y + 2.0, 0.5 + RING_WIDTH, CAP_Y + BYPASS - 2.0)
    middle = CAP_Y + BYPASS / 2
    side.rect(TOPMETAL1, 0.5, middle - 3.0, CAP_X + 1.0, middle + 3.0)
    side.rect(TOPMETAL1, CAP_X + BYPASS - 1.0, STRAP_Y[0], SPINE[1], STRAP_Y[1])
    side.stack(METAL3, TOPMETAL1, SPINE[0], STRAP_Y[0], SPINE[1], STRAP_Y[1])
    side.rect(METAL3, SPINE[0], N_TOP + 0.2, SPINE[1], BUS[1])

    # vcc rail over an n-tap along the top of the PMOS row
    side.rect(NWELL, NWELL_X[0], P_TOP - 8.2, NWELL_X[1], RAIL[1] + 0.6)
    side.rect(ACTIV, NWELL_X[0] + 0.5, RAIL[0] + 0.1, NWELL_X[1] - 0.5, RAIL[1] - 0.1)
    side.cuts(CONT, NWELL_X[0] + 0.5, RAIL[0] + 0.1, NWELL_X[1] - 0.5, RAIL[1] - 0.1, pitch=0.5)
    side.rect(METAL1, NWELL_X[0] + 0.3, RAIL[0], RIGHT - 2.0, RAIL[1])
    side.stack(METAL1, METAL2, NWELL_X[0] + 0.3, RAIL[0], RIGHT - 2.0, RAIL[1])
    side.rect(METAL2, RIGHT - 2.0, RAIL[0], RIGHT - 0.5, RAIL[1])

    devices = {}
    for name, x in PMOS_X.items():
        devices[name] = Transistor(side, mos[name], x, P_TOP - float(MOS[name][1]) / MOS[name][3], 1)
    for name, x in NMOS_X.items():
        devices[name] = Transistor(side, mos[name], x, N_TOP, -1)

    # PMOS: sources to vcc
    for name in PMOS_X:
        device = devices[name]
        for index in range(0, len(device.strips), 2):
            device.to_rail(index, RAIL[0] + 0.1)

    # charge source: drains to the spine, gate to its track
    charge = devices["xmcharge"]
    drains = list(range(1, len(charge.strips), 2))
    point = charge.drain(drains, single=False)
    side.cuts(VIA1, charge.strips[drains[0]] - 0.07, charge.u(0.75), point[0] + 0.15, charge.u(0.3))
    side.rect(METAL2, SPINE[0], charge.u(0.75), point[0] + 0.15, charge.u(0.3))
    side.cuts(VIA2, SPINE[0], charge.u(0.75), SPINE[1], charge.u(0.3))
    link(side, charge.gate(), TRACKS["gate"])

    for name, drain_net, gate_net in (("xmph", "gate", "sense"), ("xmpf", "gate", "fc"), ("xmpp", "sense", "fc"),
                                      ("xmpt", "sense", "fcb"), ("xmpi", "fcb", "fc")):
        device = devices[name]
        link(side, device.drain(list(range(1, len(device.strips), 2))), TRACKS[drain_net])
        link(side, device.gate(), TRACKS[gate_net])

    # NMOS: power-down to the spine, the charge gate's series pair, the inverter
    down = devices["xmpd"]
    down.to_rail(0, RING_BOTTOM)
    point = down.drain([1])
    side.rect(METAL2, SPINE[0], point[1] - 0.2, point[0] + 0.15, point[1] + 0.2)
    via(side, VIA2, SPINE[0] + 1.0, point[1])
    link(side, down.gate(), TRACKS["pd"])

    low, high = devices["xmnf"], devices["xmnh"]
    low.to_rail(0, RING_BOTTOM)
    for device, index in ((low, 1), (high, 0)):
        x = device.strips[index]
        device.span(METAL1, x, x + 0.16, device.rail_edge, device.v(0.6))
    side.rect(METAL1, low.strips[1], low.v(0.25), high.strips[0] + 0.16, low.v(0.6))
    link(side, low.gate(), TRACKS["fc"])
    link(side, high.drain([1]), TRACKS["gate"])
    link(side, high.gate(), TRACKS["sense"])

    inverter = devices["xmni"]
    inverter.to_rail(0, RING_BOTTOM)
    link(side, inverter.drain([1]), TRACKS["fcb"])
    link(side, inverter.gate(), TRACKS["fc"])

    # tracks, and the fc and pd ports at the right edge
    track(side, "gate", PMOS_X["xmcharge"] - 0.3, PMOS_X["xmpf"] + 1.0)
    track(side, "sense", PMOS_X["xmph"] - 0.3, SENSE_X + LINE)
    track(side, "fcb", PMOS_X["xmpt"] - 0.3, PMOS_X["xmpi"] + 1.0)
    track(side, "fc", NMOS_X["xmnf"] - 0.3, RIGHT - 1.0)
    track(side, "pd", NMOS_X["xmpd"] - 0.3, RIGHT - 1.0)
    for name in ("fc", "pd"):
        y = TRACKS[name]
        side.cuts(VIA2, RIGHT - 2.5, y - TRACK_W / 2, RIGHT - 1.0, y + TRACK_W / 2)
        side.rect(METAL2, RIGHT - 2.5, y - TRACK_W / 2, RIGHT - 0.5, y + TRACK_W / 2)

    # ports
    side.label("vb", TOPMETAL1, 1.5, middle)
    side.label("vb", TOPMETAL1, ENTRY, TOP - 1.5)
    side.label("gnd", TOPMETAL1, ENTRY, (GROUND_BUS[0] + GROUND_BUS[1]) / 2)
    side.label("vcc", METAL2, RIGHT - 1.0, (RAIL[0] + RAIL[1]) / 2)
    side.label("fc", METAL2, RIGHT - 1.0, TRACKS["fc"])
    side.label("pd", METAL2, RIGHT - 1.0, TRACKS["pd"])


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds")
