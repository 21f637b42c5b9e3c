"""Write one of IHP's SG13G2 PCells as a flat cell into its own GDS file; run it with $PYTHON_EXE."""
import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def main(argv):
    device, out = argv[0], argv[1]
    params = dict(item.split("=", 1) for item in argv[2:])

    library = pya.Library.library_by_name("SG13_dev")
    declaration = library.layout().pcell_declaration(device)
    if declaration is None:
        raise SystemExit(f"no PCell {device}")
    known = {p.name for p in declaration.get_parameters()}
    unknown = set(params) - known
    if unknown:
        raise SystemExit(f"{device}: unknown parameters {sorted(unknown)}")

    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(device, "SG13_dev", params)
    top = layout.create_cell(os.path.splitext(os.path.basename(out))[0])
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        raise SystemExit(f"{device}: PCell drew nothing")

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    top.write(out)


if __name__ == "__main__":
    main(sys.argv[1:])
