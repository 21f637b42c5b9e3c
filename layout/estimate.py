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


def collinear_mutual_ph(first_um, second_um):
    """Mutual inductance of two straight filaments end to end on one line, in pH."""
    if min(first_um, second_um) <= 0:
        raise ValueError("lengths must be positive")
    total = first_um + second_um
    return 0.1 * (total * math.log(total) - first_um * math.log(first_um) - second_um * math.log(second_um))


def strip_resistance(length_um, width_um, layers):
    """DC resistance of a strip drawn on several metals in parallel, in ohm."""
    if length_um < 0 or width_um <= 0 or not layers:
        raise ValueError("need a length, a width and at least one metal")
    conductance = sum(width_um / (METALS[layer][0] * length_um) for layer in layers) if length_um else math.inf
    return 1 / conductance


def parts():
    """Rows of (part, metals, length, width) for one side, in um."""
    trunk_width = pu.TRUNK[1] - pu.TRUNK[0]
    plate_width = pu.BYPASS_L - 2 * pu.PLATE_INSET
    return [
        ("base feed, inp to the middle group", ("TopMetal1",), pu.MIDDLE - 1.0, trunk_width),
        ("base feed, up into the middle plate", ("TopMetal1",),
         pu.CAP_BOTTOM + pu.PLATE_INSET - (pu.TRUNK[0] + pu.TRUNK[1]) / 2, 2 * pu.JOINT),
        ("base feed, middle plate to an outer plate", ("TopMetal1",), pu.PITCH, plate_width),
        ("base stub, bypass rim to the base", ("Metal1", "Metal2"), -1.1 - (pu.CAP_TOP + 0.6), 2 * pu.STUB),
        ("emitter bus, middle device to an outer one", ("Metal3", "Metal4", "Metal5"), pu.PITCH,
         pu.BUS[1] - pu.BUS[0]),
        ("collector band, middle device to an outer one", ("TopMetal2",), pu.PITCH, pu.BAND[1] - pu.BAND[0]),
        ("ground ring, gnd label to the far side", ("Metal1",), (pu.TOP - pu.BOTTOM) / 2 + pu.WIDTH, pu.RING_WIDTH),
    ]


def table(rows):
    lines = []
    for name, layers, length, width in rows:
        thickness = sum(METALS[layer][1] for layer in layers)
        lines.append((name, "+".join(layers), length, width, strip_inductance_ph(length, width, thickness),
                      strip_resistance(length, width, layers)))
    return lines


def folded(arm_ph, arm_ohm, common_ph=0.0, common_ohm=0.0, branch_ph=0.0, branch_ohm=0.0, mutual_ph=0.0):
    """Series L and R that one side's three groups present together, for equal group currents.

    The common part carries all three currents, each outer arm one of them, and each group's own
    branch one. The stored energy gives L = common + (2 arm - 2 M) / 9 + branch / 3, where M is the
    coupling of the two outer arms, whose currents run in opposite directions along one line.
    """
    groups = pu.GROUPS
    if groups != 3:
        raise ValueError("the folding assumes three groups fed at the middle one")
    inductance = common_ph + (2 * arm_ph - 2 * mutual_ph) / groups**2 + branch_ph / groups
    resistance = common_ohm + 2 * arm_ohm / groups**2 + branch_ohm / groups
    return inductance, resistance


def lumped(lines):
    """Folded values for the splitter (lfeed, rfeed), the balun (lbus, rbus) and the emitter return (lemit, remit)."""
    values = {name: (inductance, resistance) for name, _, _, _, inductance, resistance in lines}
    trunk, joint, arm, stub, emitter, collector = (values[name] for name, *_ in parts()[:6])
    mutual = collinear_mutual_ph(pu.PITCH, pu.PITCH)
    return {
        "feed": folded(arm[0], arm[1], trunk[0] + joint[0], trunk[1] + joint[1], stub[0], stub[1], mutual),
        "bus": folded(collector[0], collector[1], mutual_ph=mutual),
        "emit": folded(emitter[0], emitter[1], mutual_ph=mutual),
    }


def main():
    lines = table(parts())
    print("| Part | Metal | Length (um) | Width (um) | L (pH) | R (ohm) |")
    print("|---|---|---|---|---|---|")
    for name, layers, length, width, inductance, resistance in lines:
        print(f"| {name} | {layers} | {length:.1f} | {width:.1f} | {inductance:.1f} | {resistance:.3f} |")
    print()
    print("| Folded into | L (pH) | R (ohm) |")
    print("|---|---|---|")
    for name, (inductance, resistance) in lumped(lines).items():
        print(f"| l{name}, r{name} | {inductance:.1f} | {resistance:.3f} |")


if __name__ == "__main__":
    main()
