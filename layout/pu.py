"""Draw the power unit pu: two mirrored rows of three npn13G2 groups, each with its ballast and bypass."""
import os
import subprocess
import sys

import gdstk

# sizes, kept equal to netlist/pu.spice
GROUPS = 3
EMITTERS = 4
BALLAST_W = 2.5
BALLAST_L = 0.5
BYPASS_W = 20.0
BYPASS_L = 20.0
SWITCH_W = 1.0
SWITCH_L = 0.13

HERE = os.path.dirname(os.path.abspath(__file__))
PCELL_SCRIPT = os.path.join(HERE, "pcell.py")

# layers (GDS number, datatype)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
PIN_OF = {METAL1: (8, 2), METAL2: (10, 2), METAL5: (67, 2), TOPMETAL1: (126, 2), TOPMETAL2: (134, 2)}
TEXT_OF = {METAL1: (8, 25), METAL2: (10, 25), METAL5: (67, 25), TOPMETAL1: (126, 25), TOPMETAL2: (134, 25)}

# via size, spacing used here, and enclosure by the metals on both sides
CUTS = {
    CONT: (0.16, 0.22, 0.07),
    VIA1: (0.19, 0.30, 0.06),
    VIA2: (0.19, 0.30, 0.06),
    VIA3: (0.19, 0.30, 0.06),
    VIA4: (0.19, 0.30, 0.06),
    TOPVIA1: (0.42, 0.60, 0.42),
    TOPVIA2: (0.90, 1.10, 0.50),
}
STACK = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2]

# floor plan of one side, um, with the emitters of the device row on y = 0
# Each group is a column of device, emitter bus, ballast and bypass, so every device sees the
# same wiring; the pitch is set by the bypass and its Metal5 rim.
EMITTER_PITCH = 1.85
SPAN = (EMITTERS - 1) * EMITTER_PITCH
PITCH = BYPASS_W + 2.0
FIRST_CENTRE = 14.0
COLLECTOR_PAD = (1.6, 4.0)
COLLECTOR_TAB = (1.01, 2.5)
BAND = (1.6, 9.6)
BUS = (-6.0, 0.8)
STUB = 1.0
RESISTOR_Y = -8.0
PAD = (RESISTOR_Y - 3.0, RESISTOR_Y - 0.8)
CAP_TOP = RESISTOR_Y - 4.0
CAP_BOTTOM = CAP_TOP - BYPASS_L
PLATE_INSET = 0.55
TRUNK = (CAP_BOTTOM + PLATE_INSET - 2.0 - 6.0, CAP_BOTTOM + PLATE_INSET - 2.0)
JOINT = 2.5
SWITCH_X = 3.0
SWITCH_Y = TRUNK[0] - 2.0
PD_LINE = (SWITCH_Y - 3.0, SWITCH_Y - 2.0)
RING_WIDTH = 1.0
CENTRE_GAP = 3.0


def centre_x(group):
    return FIRST_CENTRE + group * PITCH


MIDDLE = centre_x((GROUPS - 1) // 2)
ROW = (centre_x(0) - SPAN / 2 - 1.0, centre_x(GROUPS - 1) + SPAN / 2 + 1.0)
SIDE_RIGHT = centre_x(GROUPS - 1) + BYPASS_W / 2 + 1.0
CENTRE = SIDE_RIGHT + CENTRE_GAP / 2
WIDTH = 2 * CENTRE
BOTTOM = PD_LINE[0] - 2.5
TOP = BAND[1] + 2.5


class Side:
    """Shapes of one side, drawn in p-side coordinates and mirrored about the centre line for n."""

    def __init__(self, cell, mirror):
        self.cell = cell
        self.mirror = mirror

    def x(self, value):
        return WIDTH - value if self.mirror else value

    def rect(self, layer, x0, y0, x1, y1):
        xa, xb = sorted((self.x(x0), self.x(x1)))
        self.cell.add(gdstk.rectangle((xa, y0), (xb, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, pitch=None):
        size, space, enclosure = CUTS[layer]
        pitch = pitch or size + space
        x0, y0, x1, y1 = x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure
        columns = int((x1 - x0 - size) / pitch + 1e-9) + 1
        rows = int((y1 - y0 - size) / pitch + 1e-9) + 1
        if columns < 1 or rows < 1 or x1 - x0 < size or y1 - y0 < size:
            raise ValueError(f"no room for {layer} in {x0, y0, x1, y1}")
        left = x0 + (x1 - x0 - size - (columns - 1) * pitch) / 2
        bottom = y0 + (y1 - y0 - size - (rows - 1) * pitch) / 2
        for column in range(columns):
            for row in range(rows):
                xa = left + column * pitch
                ya = bottom + row * pitch
                self.rect(layer, xa, ya, xa + size, ya + size)

    def stack(self, lowest, highest, x0, y0, x1, y1, pitch=None):
        """Metals from lowest to highest over one rectangle, with cut arrays between them."""
        layers = STACK[STACK.index(lowest):STACK.index(highest) + 1]
        for layer in layers:
            if layer in CUTS:
                self.cuts(layer, x0, y0, x1, y1, pitch)
            else:
                self.rect(layer, x0, y0, x1, y1)

    def place(self, component, x, y, span=0.0):
        """Place a component in its own orientation; span is its extent to the right of its origin."""
        self.cell.add(gdstk.Reference(component, (self.x(x + span) if self.mirror else x, y)))

    def place_mirrored(self, component, x, y):
        """Place a component whose drawn origin is its lower left corner, mirroring its footprint."""
        if self.mirror:
            self.cell.add(gdstk.Reference(component, (self.x(x), y), rotation=3.141592653589793,
                                          x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(component, (x, y)))

    def label(self, text, layer, x, y, port=True):
        kind = PIN_OF[layer] if port else TEXT_OF[layer]
        self.cell.add(gdstk.Label(text, (self.x(x), y), layer=kind[0], texttype=kind[1]))
        if port:
            self.rect(kind, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def pcell(device, name, **params):
    """Run one of IHP's PCells in the kit's KLayout Python and read its static cell back."""
    out = os.path.join("build", "gds", "pcells", f"{name}.gds")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise SystemExit("PYTHON_EXE is not set; the kit's KLayout Python draws the PCells")
    arguments = [f"{key}={value}" for key, value in params.items()]
    subprocess.run([python, PCELL_SCRIPT, device, out, *arguments], check=True)
    library = gdstk.read_gds(out)
    top = library.top_level()[0]
    cell = gdstk.Cell(name)
    for polygon in top.get_polygons():
        cell.add(polygon)
    # keep the texts too, because the DRC deck knows an HBT by its "npn13G2" label
    for label in top.get_labels():
        cell.add(label)
    return cell


def draw_side(side, hbt, resistor, capacitor, switch, names):
    inp, outp, emp, bases = names

    # substrate ring
    side.rect(ACTIV, 0.5, BOTTOM + 0.5, 0.5 + RING_WIDTH, TOP - 0.5)
    side.rect(PSD, 0.3, BOTTOM + 0.3, 0.7 + RING_WIDTH, TOP - 0.3)
    side.rect(METAL1, 0.5, BOTTOM + 0.5, 0.5 + RING_WIDTH, TOP - 0.5)
    side.cuts(CONT, 0.5, BOTTOM + 0.5, 0.5 + RING_WIDTH, TOP - 0.5, pitch=0.5)
    for y0 in (BOTTOM + 0.5, TOP - 0.5 - RING_WIDTH):
        side.rect(ACTIV, 0.5, y0, CENTRE, y0 + RING_WIDTH)
        side.rect(PSD, 0.3, y0 - 0.2, CENTRE, y0 + RING_WIDTH + 0.2)
        side.rect(METAL1, 0.5, y0, CENTRE, y0 + RING_WIDTH)
        side.cuts(CONT, 0.5 + RING_WIDTH + 0.2, y0, CENTRE - 0.3, y0 + RING_WIDTH, pitch=0.5)

    # collector band and emitter bus
    # The bus reaches up over the emitters, so a device's emitter path is its own Via2 cuts and nothing more.
    side.rect(TOPMETAL2, ROW[0] - 0.2, BAND[0], ROW[1] + 0.2, BAND[1])
    side.label(outp, TOPMETAL2, MIDDLE, BAND[1] - 1.0)
    side.stack(METAL3, METAL5, ROW[0], BUS[0], ROW[1], BUS[1], pitch=1.5)
    side.label(emp, METAL5, MIDDLE, BUS[0] + 1.0)

    # bypass top plates joined into one TopMetal1 strip, fed from inp at the middle group
    left_plate = centre_x(0) - BYPASS_W / 2 + PLATE_INSET
    right_plate = centre_x(GROUPS - 1) + BYPASS_W / 2 - PLATE_INSET
    side.rect(TOPMETAL1, left_plate, CAP_BOTTOM + PLATE_INSET, right_plate, CAP_TOP - PLATE_INSET)
    side.rect(TOPMETAL1, 0.5, TRUNK[0], MIDDLE + JOINT, TRUNK[1])
    side.rect(TOPMETAL1, MIDDLE - JOINT, TRUNK[0], MIDDLE + JOINT, CAP_BOTTOM + 1.5)
    side.label(inp, TOPMETAL1, 1.0, (TRUNK[0] + TRUNK[1]) / 2)

    for group in range(GROUPS):
        centre = centre_x(group)
        first = centre - SPAN / 2

        # device, in the PCell's own orientation
        side.place(hbt, first, 0.0, SPAN)
        side.rect(METAL1, first - 0.9, COLLECTOR_TAB[0], first + SPAN + 0.9, COLLECTOR_TAB[1])
        side.cuts(VIA1, first - 0.9, COLLECTOR_PAD[0], first + SPAN + 0.9, COLLECTOR_TAB[1])
        side.stack(METAL2, TOPMETAL2, first - 1.2, COLLECTOR_PAD[0], first + SPAN + 1.2, COLLECTOR_PAD[1])
        for emitter in range(EMITTERS):
            middle = first + emitter * EMITTER_PITCH
            side.cuts(VIA2, middle - 0.7, -0.75, middle + 0.7, 0.74, pitch=0.45)

        # base stub under the emitter bus, from the base contact down to the bypass rim
        side.rect(METAL1, centre - STUB, PAD[1], centre + STUB, -1.1)
        side.rect(METAL2, centre - STUB, PAD[1], centre + STUB, -1.6)
        side.cuts(VIA1, centre - STUB, PAD[1] + 0.5, centre + STUB, -1.6)
        side.label(bases[group], METAL2, centre, BUS[0] - 0.5, port=False)
        side.stack(METAL1, METAL5, centre - 1.2, PAD[0], centre + 1.2, PAD[1])
        side.rect(METAL5, centre - 1.2, CAP_TOP, centre + 1.2, PAD[0])

        # ballast left of the stub: upper head to the stub, lower head up to the top plate
        resistor_left = centre - 4.5
        side.place_mirrored(resistor, resistor_left, RESISTOR_Y)
        head_left, head_right = resistor_left + 0.02, resistor_left + BALLAST_W - 0.02
        side.rect(METAL1, head_right - 0.5, RESISTOR_Y + BALLAST_L + 0.13, centre, RESISTOR_Y + BALLAST_L + 0.43)
        side.rect(METAL1, head_left, PAD[0], head_right, RESISTOR_Y - 0.13)
        side.stack(METAL1, TOPMETAL1, head_left, PAD[0], head_right, PAD[1])
        side.rect(TOPMETAL1, head_left, CAP_TOP - PLATE_INSET - 1.0, head_right, PAD[1])

        # bypass, bottom plate on the stub
        side.place_mirrored(capacitor, centre - BYPASS_W / 2, CAP_BOTTOM)

    # sleep switch under the feed: source to the ring, drain up to the feed, gate down to pd
    side.place_mirrored(switch, SWITCH_X, SWITCH_Y)
    side.rect(METAL1, 0.5, SWITCH_Y + 0.3, SWITCH_X + 0.23, SWITCH_Y + 0.7)
    pad_left, pad_right = SWITCH_X + 1.3, SWITCH_X + 3.7
    side.rect(METAL1, SWITCH_X + 0.58, SWITCH_Y + 0.3, pad_left + 0.5, SWITCH_Y + 0.7)
    side.rect(METAL1, pad_left, SWITCH_Y + 0.3, pad_right, TRUNK[0] + 4.2)
    side.stack(METAL1, TOPMETAL1, pad_left, TRUNK[0], pad_right, TRUNK[0] + 4.2)
    gate = SWITCH_X + 0.405
    side.rect(POLY, gate - 0.18, SWITCH_Y - 1.0, gate + 0.18, SWITCH_Y - 0.18)
    side.rect(CONT, gate - 0.08, SWITCH_Y - 0.9, gate + 0.08, SWITCH_Y - 0.74)
    side.rect(METAL1, gate - 0.18, SWITCH_Y - 1.0, gate + 0.18, SWITCH_Y - 0.64)
    side.rect(VIA1, gate - 0.095, SWITCH_Y - 0.915, gate + 0.095, SWITCH_Y - 0.725)
    side.rect(METAL2, gate - 0.2, PD_LINE[0], gate + 0.2, SWITCH_Y - 0.64)
    side.rect(METAL2, gate - 0.2, PD_LINE[0], CENTRE, PD_LINE[1])


def build(out):
    library = gdstk.Library("bilkora_pu", unit=1e-6, precision=1e-9)
    hbt = pcell("npn13G2", "pu_device", Nx=str(EMITTERS))
    resistor = pcell("rppd", "pu_ballast", w=f"{BALLAST_W}u", l=f"{BALLAST_L}u", b="0")
    capacitor = pcell("cmim", "pu_bypass", w=f"{BYPASS_W}u", l=f"{BYPASS_L}u")
    switch = pcell("nmos", "pu_switch", w=f"{SWITCH_W}u", l=f"{SWITCH_L}u")

    top = gdstk.Cell("pu")
    positive = [f"bp{group + 1}" for group in range(GROUPS)]
    negative = [f"bn{group + 1}" for group in range(GROUPS)]
    draw_side(Side(top, False), hbt, resistor, capacitor, switch, ("inp", "outp", "emp", positive))
    draw_side(Side(top, True), hbt, resistor, capacitor, switch, ("inn", "outn", "emn", negative))
    left = Side(top, False)
    left.label("pd", METAL2, SWITCH_X + 0.405, (PD_LINE[0] + PD_LINE[1]) / 2)
    left.label("gnd", METAL1, 1.0, 0.0)

    library.add(top, hbt, resistor, capacitor, switch)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library.write_gds(out)
    return top


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pu.gds")
