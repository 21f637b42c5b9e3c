"""Drawing helpers shared by the block scripts: the kit's layers, cut arrays, via stacks, labels and PCells.

Each block script draws its own floor plan; nothing here places or routes a device.
"""
import os
import subprocess

import gdstk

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


class Side:
    """Shapes of one side, drawn in p-side coordinates and mirrored about the centre line for n."""

    def __init__(self, cell, mirror, width=0.0):
        self.cell = cell
        self.mirror = mirror
        self.width = width

    def x(self, value):
        return self.width - value if self.mirror else value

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

    def substrate_ring(self, bottom, top, centre, width):
        """A side's half of the gnd tap ring: the outer strip and the top and bottom strips to the centre line."""
        self.rect(ACTIV, 0.5, bottom + 0.5, 0.5 + width, top - 0.5)
        self.rect(PSD, 0.3, bottom + 0.3, 0.7 + width, top - 0.3)
        self.rect(METAL1, 0.5, bottom + 0.5, 0.5 + width, top - 0.5)
        self.cuts(CONT, 0.5, bottom + 0.5, 0.5 + width, top - 0.5, pitch=0.5)
        for y0 in (bottom + 0.5, top - 0.5 - width):
            self.rect(ACTIV, 0.5, y0, centre, y0 + width)
            self.rect(PSD, 0.3, y0 - 0.2, centre, y0 + width + 0.2)
            self.rect(METAL1, 0.5, y0, centre, y0 + width)
            self.cuts(CONT, 0.5 + width + 0.2, y0, centre - 0.3, y0 + width, pitch=0.5)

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
