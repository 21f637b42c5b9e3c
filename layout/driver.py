"""Draw the driver: a mirrored differential pair, two npn13G2 of Nx = 3 a side with their ballasts and bypasses."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CUTS, METAL1, METAL2, METAL3, METAL5, TOPMETAL1, TOPMETAL2, TOPVIA2, VIA1, VIA2,  # noqa: E402
                  Side, pcell)

# sizes, kept equal to netlist/driver.spice
EMITTERS = 3
BALLAST_W = 4.0
BALLAST_L = 0.88
BYPASS = 14.0

# floor plan of one side, um, with the emitters on y = 0
# A side is its two groups mirrored about the side's own middle, so both devices see the same
# wiring: bypass, ballast column, device | device, ballast column, bypass.
EMITTER_PITCH = 1.85
SPAN = (EMITTERS - 1) * EMITTER_PITCH
RING_WIDTH = 1.0
CAP_LEFT = 2.8
CAP_TOP = 3.0
CAP_BOTTOM = CAP_TOP - BYPASS
RIM = 0.6
PLATE_INSET = 0.07
CAP_RIGHT = CAP_LEFT + BYPASS
PAD = (CAP_RIGHT + RIM - 0.1, CAP_RIGHT + RIM + 2.1)
RESISTOR_X = CAP_RIGHT + RIM + 0.6
RESISTOR_Y = -4.2
DEVICE_HALF = 5.2
FIRST_CENTRE = RESISTOR_X + BALLAST_W + 1.3 + DEVICE_HALF
PITCH = 10.8
MIDDLE = FIRST_CENTRE + PITCH / 2
STUB = (-2.6, -1.1)
COLLECTOR_TAB = (1.02, 2.3)
VIA1_BOTTOM = 1.5
COLLECTOR_PAD = (2.3, 4.6)
COLLECTOR_HALF = 1.15
BUS_EDGE = 1.2
LANDING = (-1.3, 0.1)
BUS_TOP = -0.6
LANDING_PAD = (-7.2, -5.0)
ARM = (-10.7, -8.5)
TRUNK = (-15.0, -12.7)
PLANE_RIGHT = RESISTOR_X - 2.0
STEM_HALF = 1.5
TOP = 7.4
BOTTOM = -15.2
CENTRE = MIDDLE + (MIDDLE - CAP_LEFT) + RIM + 1.0
WIDTH = 2 * CENTRE
GRID = 0.005


def snapped(low, high, size, pitch, enclosure):
    """The span of a centred cut array, moved so that every cut lies on the drawing grid."""
    inner = high - low - 2 * enclosure
    count = int((inner - size) / pitch + 1e-9) + 1
    start = round((low + enclosure + (inner - size - (count - 1) * pitch) / 2) / GRID) * GRID
    return start - enclosure - 1e-4, start + size + (count - 1) * pitch + enclosure + 1e-4


class GridSide(Side):
    """A side whose cut arrays sit on the 5 nm grid, which Side.cuts does not promise."""

    def cuts(self, layer, x0, y0, x1, y1, pitch=None):
        size, space, enclosure = CUTS[layer]
        pitch = pitch or size + space
        x0, x1 = snapped(x0, x1, size, pitch, enclosure)
        y0, y1 = snapped(y0, y1, size, pitch, enclosure)
        super().cuts(layer, x0, y0, x1, y1, pitch)


class Group:
    """Shapes of one group, in the side's coordinates, mirrored about the side's middle for the inner group."""

    def __init__(self, side, flip):
        self.side = side
        self.flip = flip

    def x(self, value):
        return 2 * MIDDLE - value if self.flip else value

    def span(self, x0, x1):
        return sorted((self.x(x0), self.x(x1)))

    def rect(self, layer, x0, y0, x1, y1):
        xa, xb = self.span(x0, x1)
        self.side.rect(layer, xa, y0, xb, y1)

    def cuts(self, layer, x0, y0, x1, y1, pitch=None):
        xa, xb = self.span(x0, x1)
        self.side.cuts(layer, xa, y0, xb, y1, pitch)

    def stack(self, lowest, highest, x0, y0, x1, y1, pitch=None):
        xa, xb = self.span(x0, x1)
        self.side.stack(lowest, highest, xa, y0, xb, y1, pitch)

    def place(self, component, x, y, span):
        self.side.place(component, self.span(x, x + span)[0], y, span)

    def label(self, text, layer, x, y, port=True):
        self.side.label(text, layer, self.x(x), y, port)


def draw_group(group, hbt, resistor, capacitor, base):
    centre = FIRST_CENTRE
    first = centre - SPAN / 2

    # device, in the PCell's own orientation
    group.place(hbt, first, 0.0, SPAN)
    for emitter in range(EMITTERS):
        middle = first + emitter * EMITTER_PITCH
        group.cuts(VIA2, middle - 0.7, -0.75, middle + 0.7, LANDING[1] - 0.06, pitch=0.45)

    # collector: Via1 along the whole contact, then a stack as narrow as its current allows
    tab_left, tab_right = first - 0.9, first + SPAN + 0.9
    group.rect(METAL1, tab_left, COLLECTOR_TAB[0], tab_right, COLLECTOR_TAB[1])
    group.cuts(VIA1, tab_left, VIA1_BOTTOM, tab_right, COLLECTOR_TAB[1])
    group.rect(METAL2, tab_left, VIA1_BOTTOM, tab_right, COLLECTOR_TAB[1])
    group.rect(METAL2, centre - COLLECTOR_HALF, VIA1_BOTTOM, centre + COLLECTOR_HALF, COLLECTOR_PAD[1])
    group.stack(METAL2, TOPMETAL2, centre - COLLECTOR_HALF, COLLECTOR_PAD[0], centre + COLLECTOR_HALF,
                COLLECTOR_PAD[1])

    # base strap along the whole base contact, out under the bus to the bypass rim
    strap_end = first + SPAN + 0.975
    group.rect(METAL1, PAD[0], STUB[0], strap_end, STUB[1])
    group.rect(METAL2, PAD[0], STUB[0], strap_end, STUB[1] - 0.2)
    group.cuts(VIA1, PAD[1], STUB[0], strap_end, STUB[1] - 0.2)
    group.stack(METAL1, METAL5, PAD[0], STUB[0], PAD[1], STUB[1] - 0.2)
    group.label(base, METAL2, (PAD[1] + first) / 2, (STUB[0] + STUB[1] - 0.2) / 2, port=False)

    # ballast: upper head on the strap, lower head up to the top plate and the feed arm
    group.place(resistor, RESISTOR_X, RESISTOR_Y, BALLAST_W)
    head_left, head_right = RESISTOR_X + 0.02, RESISTOR_X + BALLAST_W - 0.02
    group.rect(METAL1, head_left, RESISTOR_Y + BALLAST_L + 0.13, head_right, STUB[0] + 0.5)
    group.rect(METAL1, head_left, LANDING_PAD[0], head_right, RESISTOR_Y - 0.13)
    group.stack(METAL1, TOPMETAL1, head_left, LANDING_PAD[0], head_right, LANDING_PAD[1])
    group.rect(TOPMETAL1, CAP_RIGHT - PLATE_INSET - 1.0, ARM[0], head_right, LANDING_PAD[1])
    group.cuts(TOPVIA2, head_left, ARM[0], head_right, ARM[1])

    # bypass
    group.place(capacitor, CAP_LEFT, CAP_BOTTOM, BYPASS)


def draw_side(side, hbt, resistor, capacitor, names):
    inp, outp, ep, bases = names

    # substrate ring
    side.substrate_ring(BOTTOM, TOP, CENTRE, RING_WIDTH)

    # collector band joining the two stacks
    inner = 2 * MIDDLE - FIRST_CENTRE
    side.rect(TOPMETAL2, FIRST_CENTRE - COLLECTOR_HALF, COLLECTOR_PAD[0], inner + COLLECTOR_HALF, COLLECTOR_PAD[1])
    side.label(outp, TOPMETAL2, MIDDLE, (COLLECTOR_PAD[0] + COLLECTOR_PAD[1]) / 2)

    # emitter bus: Metal3 landing over the emitters, then Metal5 alone down to the lower edge
    # The bus keeps off Metal3 and Metal4 below the landing, because those lie closest to the
    # substrate and the base straps.
    bus_left = FIRST_CENTRE - SPAN / 2 - BUS_EDGE
    bus_right = 2 * MIDDLE - bus_left
    side.rect(METAL3, bus_left, LANDING[0], bus_right, LANDING[1])
    side.stack(METAL3, METAL5, bus_left, LANDING[0], bus_right, BUS_TOP, pitch=0.49)
    side.rect(METAL5, bus_left, BOTTOM + 0.5, bus_right, BUS_TOP)
    side.label(ep, METAL5, MIDDLE, BOTTOM + 1.0)

    # feed: a plane over the outer bypass, a trunk along the bottom, a stem up the middle and
    # arms out to both groups
    # The plane lies over the outer top plate with no via to it, so both groups are fed from the
    # stem alone. The arms keep 10 um below the collector band, where the extraction finds no
    # coupling to it.
    side.rect(TOPMETAL2, 0.5, TRUNK[0], PLANE_RIGHT, CAP_TOP)
    side.rect(TOPMETAL2, 0.5, TRUNK[0], MIDDLE + STEM_HALF, TRUNK[1])
    side.rect(TOPMETAL2, MIDDLE - STEM_HALF, TRUNK[0], MIDDLE + STEM_HALF, ARM[1])
    side.rect(TOPMETAL2, RESISTOR_X, ARM[0], 2 * MIDDLE - RESISTOR_X, ARM[1])
    side.label(inp, TOPMETAL2, 1.0, (TRUNK[0] + TRUNK[1]) / 2)

    for flip, base in zip((False, True), bases):
        draw_group(Group(side, flip), hbt, resistor, capacitor, base)


def wiring():
    """Rows of (part, metals, length, width) for one side, in um: the wires that carry current
    and that the capacitance-only extraction leaves without inductance or resistance."""
    landing = RESISTOR_X + BALLAST_W / 2
    bus_width = 2 * (MIDDLE - FIRST_CENTRE + SPAN / 2 + BUS_EDGE)
    return [
        ("base feed, plane over the outer bypass", ("TopMetal2",), PLANE_RIGHT - 1.0, CAP_TOP - TRUNK[0]),
        ("base feed, trunk to the middle", ("TopMetal2",), MIDDLE - PLANE_RIGHT, TRUNK[1] - TRUNK[0]),
        ("base feed, stem up to the arms", ("TopMetal2",), (ARM[0] + ARM[1] - TRUNK[0] - TRUNK[1]) / 2,
         2 * STEM_HALF),
        ("base feed, arm from the middle to a group", ("TopMetal2",), MIDDLE - landing, ARM[1] - ARM[0]),
        ("base feed, landing into the top plate", ("TopMetal1",), landing - (CAP_RIGHT - PLATE_INSET),
         LANDING_PAD[1] - ARM[0]),
        ("base strap, bypass rim to the device", ("Metal1", "Metal2"), FIRST_CENTRE - (PAD[0] + PAD[1]) / 2,
         STUB[1] - 0.2 - STUB[0]),
        ("emitter bus, landing to ep", ("Metal5",), (LANDING[0] + BUS_TOP) / 2 - (BOTTOM + 1.0), bus_width),
        ("collector band, a device to outp", ("TopMetal2",), MIDDLE - FIRST_CENTRE,
         COLLECTOR_PAD[1] - COLLECTOR_PAD[0]),
    ]


def print_wiring():
    import estimate
    print("| Part | Metal | Length (um) | Width (um) | L (pH) | R (ohm) |")
    print("|---|---|---|---|---|---|")
    for name, layers, length, width in wiring():
        thickness = sum(estimate.METALS[layer][1] for layer in layers)
        print(f"| {name} | {' + '.join(layers)} | {length:.1f} | {width:.1f} | "
              f"{estimate.strip_inductance_ph(length, width, thickness):.1f} | "
              f"{estimate.strip_resistance(length, width, layers):.3f} |")


def build(out):
    library = gdstk.Library("bilkora_driver", unit=1e-6, precision=1e-9)
    hbt = pcell("npn13G2", "driver_device", Nx=str(EMITTERS))
    resistor = pcell("rppd", "driver_ballast", w=f"{BALLAST_W}u", l=f"{BALLAST_L}u", b="0")
    capacitor = pcell("cmim", "driver_bypass", w=f"{BYPASS}u", l=f"{BYPASS}u")

    top = gdstk.Cell("driver")
    draw_side(GridSide(top, False, WIDTH), hbt, resistor, capacitor, ("inp", "outp", "ep", ("bp1", "bp2")))
    draw_side(GridSide(top, True, WIDTH), hbt, resistor, capacitor, ("inn", "outn", "en", ("bn1", "bn2")))
    Side(top, False, WIDTH).label("gnd", METAL1, 1.0, 0.0)

    library.add(top, hbt, resistor, capacitor)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library.write_gds(out)
    return top


if __name__ == "__main__":
    if sys.argv[1:] == ["--wiring"]:
        print_wiring()
    else:
        build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/driver.gds")
