"""Draw the power unit pu: two mirrored sides of npn13G2 groups with their ballast, bypass and sleep switch."""
import os
import subprocess
import sys

import gdstk

# sizes, kept equal to netlist/pu.spice
# EMITTERS = 1 places the kit's fixed npn13G2 cell; more emitters take IHP's PCell.
GROUPS = 3
DEVICES_PER_GROUP = 1
EMITTERS = 4
BALLAST_W = 2.5
BALLAST_L = 0.5
BYPASS_W = 20.0
BYPASS_L = 20.0
SWITCH_W = 1.0
SWITCH_L = 0.13

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_GDS = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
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

# floor plan of one side, um; group rows are stacked downward from y = 0
EMITTER_PITCH = 1.85
SPAN = (EMITTERS - 1) * EMITTER_PITCH
DEVICE_PITCH = 7.2 + SPAN  # the cell's 6.7 um of pSD and 0.5 um between cells
ROW_PITCH = BYPASS_L + 5.0  # a bypass with its Metal5 rim, and room for the next one's
FIRST_BLOCK_X = 7.0
RESISTOR_X = 0.5
CAP_X = RESISTOR_X + BALLAST_W + 1.4
ARRAY_X = CAP_X + BYPASS_W + 8.2
STRAP = 2.0  # Metal4 and Metal5 carry 8 mA, a column's three devices at their peak
STRAP_OFFSET = 3.6
COLLECTOR_PAD = (1.6, 4.0)
COLLECTOR_TAB = (1.01, 2.5)
BAND = (4.4, 12.4)
COLLECTOR_STRIP = 2.4  # as wide as the via stacks, so TopMetal2 has no notches
BASE_RAIL = (-6.6, -4.6)
RESISTOR_Y = 1.0
BASE_PAD = (RESISTOR_Y + BALLAST_L + 1.1, RESISTOR_Y + BALLAST_L + 3.5)
FEED_PAD = (-2.0, 0.2)
EMITTER_BUS = 8.0
SWITCH_X = 3.0
RING_WIDTH = 1.0
CENTRE_GAP = 3.0


def row_y(group):
    return -group * ROW_PITCH


def device_x(index):
    return FIRST_BLOCK_X + ARRAY_X + index * DEVICE_PITCH


LAST_ROW = row_y(GROUPS - 1)
MIDDLE_ROW = row_y((GROUPS - 1) // 2)
BUS = (LAST_ROW - 8.0 - EMITTER_BUS, LAST_ROW - 8.0)
PD_LINE = (BUS[0] - 3.5, BUS[0] - 2.5)
SWITCH_Y = MIDDLE_ROW - 6.0
SIDE_RIGHT = device_x(DEVICES_PER_GROUP - 1) + SPAN + STRAP_OFFSET + STRAP / 2 + 0.4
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


def hbt_cells():
    kit = gdstk.read_gds(KIT_GDS)
    cells = {cell.name: cell for cell in kit.cells}
    hbt = cells["npn13G2"]
    return hbt, hbt.dependencies(True)


def draw_side(side, hbt, resistor, capacitor, switch, names):
    inp, outp, emp, bases = names
    block = FIRST_BLOCK_X
    first = device_x(0)
    last = device_x(DEVICES_PER_GROUP - 1) + SPAN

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

    # collector band along the top, one TopMetal2 strip down each column
    side.rect(TOPMETAL2, first - 1.5, BAND[0], last + 1.5, BAND[1])
    side.label(outp, TOPMETAL2, (first + last) / 2, BAND[1] - 1.0)
    for index in range(DEVICES_PER_GROUP):
        centre = device_x(index)
        side.rect(TOPMETAL2, centre - COLLECTOR_STRIP / 2, LAST_ROW + COLLECTOR_PAD[0],
                  centre + SPAN + COLLECTOR_STRIP / 2, BAND[0])

    # emitter straps between the columns, down to the bus along the bottom
    side.stack(METAL3, METAL5, first - 1.0, BUS[0], SIDE_RIGHT - 0.4, BUS[1], pitch=1.5)
    side.label(emp, METAL5, (first + last) / 2, BUS[0] + 1.0)
    for index in range(DEVICES_PER_GROUP):
        strap = device_x(index) + SPAN + STRAP_OFFSET
        side.rect(METAL4, strap - STRAP / 2, BUS[1], strap + STRAP / 2, 0.8)
        side.rect(METAL5, strap - STRAP / 2, BUS[1], strap + STRAP / 2, 0.8)
        side.cuts(VIA4, strap - STRAP / 2, BUS[1] + 0.5, strap + STRAP / 2, 0.8, pitch=1.0)

    # base feed: the bypass top plates form one TopMetal1 column, fed at its middle
    cap_left = block + CAP_X
    side.rect(TOPMETAL1, cap_left + 0.55, LAST_ROW - BYPASS_L / 2 + 0.55,
              cap_left + BYPASS_W - 0.55, BYPASS_L / 2 - 0.55)
    side.rect(TOPMETAL1, 0.5, MIDDLE_ROW + FEED_PAD[0], block + RESISTOR_X + 0.1, MIDDLE_ROW + FEED_PAD[1])
    side.label(inp, TOPMETAL1, 1.0, MIDDLE_ROW + (FEED_PAD[0] + FEED_PAD[1]) / 2)

    for group in range(GROUPS):
        y = row_y(group)

        # devices, all in the kit's orientation
        for index in range(DEVICES_PER_GROUP):
            centre = device_x(index)
            side.place(hbt, centre, y, SPAN)
            # The collector's via stack stands on the cell, so only a short tab of Metal1 is added.
            tab = 1.2 if EMITTERS == 1 else 0.9
            side.rect(METAL1, centre - tab, y + COLLECTOR_TAB[0], centre + SPAN + tab, y + COLLECTOR_TAB[1])
            side.cuts(VIA1, centre - tab, y + COLLECTOR_PAD[0], centre + SPAN + tab, y + COLLECTOR_TAB[1])
            side.stack(METAL2, TOPMETAL2, centre - 1.2, y + COLLECTOR_PAD[0], centre + SPAN + 1.2, y + COLLECTOR_PAD[1])
            side.rect(METAL1, centre - 0.9, y + BASE_RAIL[1] - 0.5, centre + SPAN + 0.9, y - 1.1)
            for emitter in range(EMITTERS):
                middle = centre + emitter * EMITTER_PITCH
                side.cuts(VIA2, middle - 0.7, y - 0.75, middle + 0.7, y + 0.74, pitch=0.45)
            side.rect(METAL3, centre - 0.8, y - 0.8, centre + SPAN + STRAP_OFFSET + STRAP / 2, y + 0.8)
            strap = centre + SPAN + STRAP_OFFSET
            side.cuts(VIA3, strap - STRAP / 2, y - 0.8, strap + STRAP / 2, y + 0.8)

        # base rail from the bypass's bottom plate to the last device
        rail_left = cap_left + BYPASS_W + 0.6
        side.rect(METAL5, cap_left + BYPASS_W, y + BASE_RAIL[0], rail_left + 1.6, y + BASE_RAIL[1])
        side.stack(METAL1, METAL4, rail_left, y + BASE_RAIL[0], rail_left + 1.6, y + BASE_RAIL[1])
        side.cuts(VIA4, rail_left, y + BASE_RAIL[0], rail_left + 1.6, y + BASE_RAIL[1])
        side.rect(METAL1, rail_left, y + BASE_RAIL[0], last + 0.9, y + BASE_RAIL[1])
        side.rect(METAL2, rail_left, y + BASE_RAIL[0], last + 0.9, y + BASE_RAIL[1])
        side.cuts(VIA1, rail_left + 2.0, y + BASE_RAIL[0], last + 0.9, y + BASE_RAIL[1])
        side.label(bases[group], METAL2, (first + last) / 2, y + (BASE_RAIL[0] + BASE_RAIL[1]) / 2, port=False)

        # bypass, centred on its row
        side.place_mirrored(capacitor, cap_left, y - BYPASS_L / 2)

        # ballast: top head up to the bottom plate, bottom head up to the feed
        side.place_mirrored(resistor, block + RESISTOR_X, y + RESISTOR_Y)
        head_left = block + RESISTOR_X + 0.02
        head_right = block + RESISTOR_X + BALLAST_W - 0.02
        side.rect(METAL1, head_left, y + RESISTOR_Y + BALLAST_L + 0.13, head_right, y + BASE_PAD[1])
        side.stack(METAL1, METAL5, head_left, y + BASE_PAD[0], head_right, y + BASE_PAD[1])
        side.rect(METAL5, head_right, y + BASE_PAD[0], cap_left, y + BASE_PAD[1])
        side.rect(METAL1, head_left, y + FEED_PAD[0], head_right, y + RESISTOR_Y - 0.13)
        side.stack(METAL1, TOPMETAL1, head_left, y + FEED_PAD[0], head_right, y + FEED_PAD[1])
        side.rect(TOPMETAL1, head_right, y + FEED_PAD[0], cap_left + 1.0, y + FEED_PAD[1])

    # sleep switch: source to the ring, drain up to the feed, gate down to pd
    side.place_mirrored(switch, SWITCH_X, SWITCH_Y)
    side.rect(METAL1, 0.5, SWITCH_Y + 0.3, SWITCH_X + 0.23, SWITCH_Y + 0.7)
    pad_left, pad_right = SWITCH_X + 1.3, SWITCH_X + 3.7
    side.rect(METAL1, SWITCH_X + 0.58, SWITCH_Y + 0.3, pad_left + 0.5, SWITCH_Y + 0.7)
    side.rect(METAL1, pad_left, SWITCH_Y + 0.3, pad_right, MIDDLE_ROW + FEED_PAD[1])
    side.stack(METAL1, TOPMETAL1, pad_left, MIDDLE_ROW + FEED_PAD[0] - 2.0, pad_right, MIDDLE_ROW + FEED_PAD[1])
    gate = SWITCH_X + 0.405
    side.rect(POLY, gate - 0.18, SWITCH_Y - 1.0, gate + 0.18, SWITCH_Y - 0.18)
    side.rect(CONT, gate - 0.08, SWITCH_Y - 0.9, gate + 0.08, SWITCH_Y - 0.74)
    side.rect(METAL1, gate - 0.18, SWITCH_Y - 1.0, gate + 0.18, SWITCH_Y - 0.64)
    side.rect(VIA1, gate - 0.095, SWITCH_Y - 0.915, gate + 0.095, SWITCH_Y - 0.725)
    side.rect(METAL2, gate - 0.2, PD_LINE[0], gate + 0.2, SWITCH_Y - 0.64)
    side.rect(METAL2, gate - 0.2, PD_LINE[0], CENTRE, PD_LINE[1])


def build(out):
    library = gdstk.Library("bilkora_pu", unit=1e-6, precision=1e-9)
    if EMITTERS == 1:
        hbt, kit_cells = hbt_cells()
    else:
        hbt, kit_cells = pcell("npn13G2", "pu_device", Nx=str(EMITTERS)), []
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

    library.add(top, hbt, *kit_cells, resistor, capacitor, switch)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library.write_gds(out)
    return top


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pu.gds")
