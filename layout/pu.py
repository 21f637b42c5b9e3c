"""Draw the power unit pu: two mirrored rows of three npn13G2 groups, each with its ballast and bypass."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CONT, METAL1, METAL2, METAL3, METAL5, POLY, TOPMETAL1, TOPMETAL2, VIA1, VIA2,  # noqa: E402
                  Side, pcell)

# sizes, kept equal to netlist/pu.spice
GROUPS = 3
EMITTERS = 4
BALLAST_W = 2.5
BALLAST_L = 0.5
BYPASS_W = 20.0
BYPASS_L = 20.0
SWITCH_W = 1.0
SWITCH_L = 0.13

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


def draw_side(side, hbt, resistor, capacitor, switch, names):
    inp, outp, emp, bases = names

    # substrate ring
    side.substrate_ring(BOTTOM, TOP, CENTRE, RING_WIDTH)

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
    draw_side(Side(top, False, WIDTH), hbt, resistor, capacitor, switch, ("inp", "outp", "emp", positive))
    draw_side(Side(top, True, WIDTH), hbt, resistor, capacitor, switch, ("inn", "outn", "emn", negative))
    left = Side(top, False, WIDTH)
    left.label("pd", METAL2, SWITCH_X + 0.405, (PD_LINE[0] + PD_LINE[1]) / 2)
    left.label("gnd", METAL1, 1.0, 0.0)

    library.add(top, hbt, resistor, capacitor, switch)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library.write_gds(out)
    return top


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pu.gds")
