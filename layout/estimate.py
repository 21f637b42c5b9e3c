"""Inductance and resistance of the power unit's wires, from the drawn geometry in layout/pu.py."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pu  # noqa: E402

# sheet resistance (ohm/sq) and thickness (um), from the kit's technology LEF
METALS = {
    "Metal1": (0.135, 0.40),
    "Metal2": (0.103, 0.45),
    "Metal3": (0.103, 0.45),
    "Metal4": (0.103, 0.45),
    "Metal5": (0.103, 0.45),
    "TopMetal1": (0.021, 2.0),
    "TopMetal2": (0.0145, 3.0),
}


def strip_inductance_ph(length_um, width_um, thickness_um):
    """Partial self-inductance of a straight rectangular strip, in pH."""
    if min(length_um, width_um, thickness_um) <= 0:
        raise ValueError("length, width and thickness must be positive")
    length, cross = length_um / 1000, (width_um + thickness_um) / 1000
    return 1000 * 0.2 * length * (math.log(2 * length / cross) + 0.5 + cross / (3 * length))


def strip_resistance(length_um, width_um, layers):
    """DC resistance of a strip drawn on several metals in parallel, in ohm."""
    if length_um < 0 or width_um <= 0 or not layers:
        raise ValueError("need a length, a width and at least one metal")
    conductance = sum(width_um / (METALS[layer][0] * length_um) for layer in layers) if length_um else math.inf
    return 1 / conductance


def parts():
    """Rows of (part, metals, length, width, count in parallel) for one side."""
    first = pu.device_x(0)
    last = pu.device_x(pu.DEVICES_PER_GROUP - 1)
    middle = (first + last) / 2
    column_left = pu.FIRST_BLOCK_X + pu.CAP_X + 0.55
    rail_left = pu.FIRST_BLOCK_X + pu.CAP_X + pu.BYPASS_W + 0.6
    feed_width = pu.FEED_PAD[1] - pu.FEED_PAD[0]
    rows = [
        ("base feed, port to bypass column", ("TopMetal1",), column_left - 1.0, feed_width, 1),
        ("base feed, column to an outer group", ("TopMetal1",), pu.ROW_PITCH, pu.BYPASS_W - 1.1, 1),
        ("base rail, bypass to the group's middle", ("Metal1", "Metal2"), middle - rail_left,
         pu.BASE_RAIL[1] - pu.BASE_RAIL[0], 1),
    ]
    for group in range(pu.GROUPS):
        rows.append((f"emitter straps, group {group + 1} to bus", ("Metal4", "Metal5"),
                     pu.row_y(group) - pu.BUS[1], pu.STRAP, pu.DEVICES_PER_GROUP))
    rows.append(("emitter bus, middle to end", ("Metal3", "Metal4", "Metal5"),
                 (pu.SIDE_RIGHT - 0.4 - (first - 1.0)) / 2, pu.BUS[1] - pu.BUS[0], 1))
    for group in range(pu.GROUPS):
        rows.append((f"collector strips, group {group + 1} to band", ("TopMetal2",),
                     pu.BAND[0] - (pu.row_y(group) + pu.COLLECTOR_PAD[0]), pu.COLLECTOR_STRIP + pu.SPAN,
                     pu.DEVICES_PER_GROUP))
    rows.append(("collector band, middle to end", ("TopMetal2",), (last - first + 3.0) / 2,
                 pu.BAND[1] - pu.BAND[0], 1))
    rows.append(("ground ring, gnd label to the far side", ("Metal1",),
                 (pu.TOP - pu.BOTTOM) / 2 + pu.WIDTH, pu.RING_WIDTH, 1))
    return rows


def table(rows):
    lines = []
    for name, layers, length, width, count in rows:
        thickness = sum(METALS[layer][1] for layer in layers)
        inductance = strip_inductance_ph(length, width, thickness) if length > 0 else 0.0
        resistance = strip_resistance(length, width, layers)
        lines.append((name, "+".join(layers), length, width, count, inductance, resistance))
    return lines


def main():
    print("| Part | Metal | Length (um) | Width (um) | In parallel | L of one (pH) | R of one (ohm) |")
    print("|---|---|---|---|---|---|---|")
    for name, layers, length, width, count, inductance, resistance in table(parts()):
        print(f"| {name} | {layers} | {length:.1f} | {width:.1f} | {count} | {inductance:.1f} | {resistance:.3f} |")


if __name__ == "__main__":
    main()
