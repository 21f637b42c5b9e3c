"""Draw the pre-driver pre: one npn13G2 a side with its ballast and bypass, mirrored about the centre line."""
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (METAL1, METAL2, METAL3, METAL5, TOPMETAL1, TOPMETAL2, VIA1, VIA2, Side, pcell)  # noqa: E402

# sizes, kept equal to netlist/pre.spice
EMITTERS = 3
BALLAST_W = 4.0
BALLAST_L = 1.27
SHUNT_W = 2.0
SHUNT_L = 2.7
BYPASS = 14.0

# floor plan of the p side, um, with the device's emitters on y = 0
EMITTER_PITCH = 1.85
SPAN = (EMITTERS - 1) * EMITTER_PITCH
DEVICE_EDGE = 3.35
RING_WIDTH = 1.0
PORT_X = 2.0
CAP_LEFT = 3.0
CAP_RIGHT = CAP_LEFT + BYPASS
CAP_BOTTOM = -9.5
CAP_TOP = CAP_BOTTOM + BYPASS
PLATE_INSET = 0.07
RIM = 0.6
TAP = (CAP_RIGHT + 1.0, CAP_RIGHT + 3.4)
TAP_Y = (-2.6, -0.2)
FIRST = TAP[1] + DEVICE_EDGE
STUB_Y = (-2.2, -1.02)
COLLECTOR_TAB = (1.01, 2.5)
COLLECTOR_PAD = (1.6, 4.0)
COLUMN = (FIRST - 1.2, FIRST + SPAN + 1.2)
EMITTER_STACK = (-1.0, 0.8)
BUS = 4.0
RESISTOR_X = TAP[0]
RESISTOR_Y = -5.8
LINE = (RESISTOR_Y - 3.0, RESISTOR_Y - 0.8)
SHUNT_TAP = 2.2
SHUNT_GAP = 0.6
CENTRE = COLUMN[1] + SHUNT_GAP + SHUNT_TAP + 0.3 + SHUNT_L / 2 + 0.61
WIDTH = 2 * CENTRE
TOP = CAP_TOP + RIM + 1.0 + 0.5 + RING_WIDTH
BOTTOM = CAP_BOTTOM - RIM - 1.0 - 0.5 - RING_WIDTH
SHUNT_Y = (LINE[0] + LINE[1]) / 2
SHUNT_HEAD = CENTRE - SHUNT_L / 2 - 0.43


def draw_side(side, hbt, resistor, capacitor, names):
    inp, outp, ep, base = names

    # substrate ring
    side.substrate_ring(BOTTOM, TOP, CENTRE, RING_WIDTH)

    # device, in the PCell's own orientation
    side.place(hbt, FIRST, 0.0, SPAN)

    # collector straight up to the top edge
    side.rect(METAL1, FIRST - 0.9, COLLECTOR_TAB[0], FIRST + SPAN + 0.9, COLLECTOR_TAB[1])
    side.cuts(VIA1, FIRST - 0.9, COLLECTOR_PAD[0], FIRST + SPAN + 0.9, COLLECTOR_TAB[1])
    side.stack(METAL2, TOPMETAL2, COLUMN[0], COLLECTOR_PAD[0], COLUMN[1], COLLECTOR_PAD[1])
    side.rect(TOPMETAL2, COLUMN[0], COLLECTOR_PAD[1], COLUMN[1], TOP)
    side.label(outp, TOPMETAL2, FIRST + SPAN / 2, TOP - 1.0)

    # emitter bus from over the emitters straight down to the bottom edge
    # Only Metal5 runs down, and narrower than the device, because the bus's capacitance to the
    # substrate sits across the emitter coil and costs gain.
    for emitter in range(EMITTERS):
        middle = FIRST + emitter * EMITTER_PITCH
        side.cuts(VIA2, middle - 0.7, -0.75, middle + 0.7, 0.74, pitch=0.45)
    side.stack(METAL3, METAL5, COLUMN[0], EMITTER_STACK[0], COLUMN[1], EMITTER_STACK[1])
    side.rect(METAL5, FIRST + SPAN / 2 - BUS / 2, BOTTOM, FIRST + SPAN / 2 + BUS / 2, EMITTER_STACK[0])
    side.label(ep, METAL5, FIRST + SPAN / 2, BOTTOM + 1.0)

    # base stub from the device's base contact out to the bypass's bottom plate
    side.rect(METAL1, TAP[1], STUB_Y[0], FIRST + SPAN / 2 + 1.0, STUB_Y[1])
    side.stack(METAL1, METAL5, TAP[0], TAP_Y[0], TAP[1], TAP_Y[1])
    side.rect(METAL5, CAP_RIGHT, TAP_Y[0], TAP[0], TAP_Y[1])
    side.label(base, METAL1, TAP[1] + 0.6, (STUB_Y[0] + STUB_Y[1]) / 2, port=False)

    # bypass, top plate on inp, fed from the side at the height of the base stub
    side.place_mirrored(capacitor, CAP_LEFT, CAP_BOTTOM)
    side.rect(TOPMETAL1, 0.5, TAP_Y[0], CAP_LEFT + 1.0, TAP_Y[1])
    side.label(inp, TOPMETAL1, PORT_X, (TAP_Y[0] + TAP_Y[1]) / 2)

    # ballast under the stub: upper head to the tap, lower head up to the inp line
    side.place_mirrored(resistor, RESISTOR_X, RESISTOR_Y)
    head_left, head_right = RESISTOR_X + 0.02, RESISTOR_X + BALLAST_W - 0.02
    side.rect(METAL1, head_left, RESISTOR_Y + BALLAST_L + 0.13, TAP[1], TAP_Y[0] + 0.5)
    side.rect(METAL1, head_left, LINE[0], head_right, RESISTOR_Y - 0.13)
    side.stack(METAL1, TOPMETAL1, head_left, LINE[0], head_right, LINE[1])

    # inp line from the bypass plate past the ballast to the shunt at the centre
    # It crosses the emitter bus on TopMetal1, the metal farthest above it that is free there.
    shunt_tap = (SHUNT_HEAD - 0.3 - SHUNT_TAP, SHUNT_HEAD - 0.3)
    side.rect(TOPMETAL1, CAP_RIGHT - 1.0, LINE[0], shunt_tap[1], LINE[1])
    side.stack(METAL1, TOPMETAL1, shunt_tap[0], LINE[0], shunt_tap[1], LINE[1])
    side.rect(METAL1, shunt_tap[1] - 0.5, SHUNT_Y - 0.9, SHUNT_HEAD + 0.3, SHUNT_Y + 0.9)


def wiring():
    """Rows of (part, metals, length, width) in um for one side, for layout/estimate.py's strip formulas."""
    stub_width = STUB_Y[1] - STUB_Y[0]
    line_width = LINE[1] - LINE[0]
    tap_height = TAP_Y[1] - TAP_Y[0]
    collector_mid = (COLLECTOR_PAD[0] + COLLECTOR_PAD[1]) / 2
    column_width = COLUMN[1] - COLUMN[0]
    return [
        ("base feed, inp port to the bypass plate", ("TopMetal1",), CAP_LEFT + PLATE_INSET - PORT_X, tap_height),
        ("bypass plates, across", ("TopMetal1",), BYPASS, BYPASS),
        ("base tab, bypass rim to the via stack", ("Metal5",), TAP[0] - CAP_RIGHT, tap_height),
        ("base stub, via stack to the middle emitter", ("Metal1",), FIRST + SPAN / 2 - TAP[1], stub_width),
        ("emitter bus over the device", ("Metal3", "Metal4", "Metal5"), -EMITTER_STACK[0], column_width),
        ("emitter bus, down to the ep port", ("Metal5",), EMITTER_STACK[0] - (BOTTOM + 1.0), BUS),
        ("collector riser, stack to the outp port", ("TopMetal2",), TOP - 1.0 - collector_mid, column_width),
        ("shunt line, bypass plate to the shunt", ("TopMetal1",), SHUNT_HEAD - 0.3 - CAP_RIGHT, line_width),
    ]


def print_wiring():
    import estimate

    print("| Part | Metal | Length (um) | Width (um) | L (pH) | R (ohm) |")
    print("|---|---|---|---|---|---|")
    for name, layers, length, width, inductance, resistance in estimate.table(wiring()):
        print(f"| {name} | {layers} | {length:.1f} | {width:.1f} | {inductance:.1f} | {resistance:.3f} |")


def build(out):
    library = gdstk.Library("bilkora_pre", unit=1e-6, precision=1e-9)
    hbt = pcell("npn13G2", "pre_device", Nx=str(EMITTERS))
    resistor = pcell("rppd", "pre_ballast", w=f"{BALLAST_W}u", l=f"{BALLAST_L}u", b="0")
    shunt = pcell("rppd", "pre_shunt", w=f"{SHUNT_W}u", l=f"{SHUNT_L}u", b="0")
    capacitor = pcell("cmim", "pre_bypass", w=f"{BYPASS}u", l=f"{BYPASS}u")

    top = gdstk.Cell("pre")
    draw_side(Side(top, False, WIDTH), hbt, resistor, capacitor, ("inp", "outp", "ep", "bp"))
    draw_side(Side(top, True, WIDTH), hbt, resistor, capacitor, ("inn", "outn", "en", "bn"))

    # shunt across the centre line, turned so that its heads face the two sides
    top.add(gdstk.Reference(shunt, (CENTRE - SHUNT_L / 2, SHUNT_Y + SHUNT_W / 2), rotation=-math.pi / 2))
    Side(top, False, WIDTH).label("gnd", METAL1, CENTRE, BOTTOM + 0.5 + RING_WIDTH / 2)

    library.add(top, hbt, resistor, shunt, capacitor)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library.write_gds(out)
    return top


if __name__ == "__main__":
    if sys.argv[1:] == ["--wiring"]:
        print_wiring()
    else:
        build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pre.gds")
