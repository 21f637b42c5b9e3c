# First driver layout failed DRC on cuts off the drawing grid

The first GDS from layout/driver.py gave 1152 violations of via1_drw_Offgrid and 18 of V1.a in the kit's KLayout deck (`signoff run signoff/driver.toml --only drc,lvs`), while LVS matched at once. Side.cuts in layout/draw.py centres a cut array in its rectangle, and the driver's base straps, collector tabs and stacks have edges whose centred arrays fall between the 5 nm grid points. The writer then rounds each cut to 1 nm, so some Via1 cuts came out 0.185 or 0.195 um wide.

Fix: layout/driver.py draws through GridSide, a Side whose cut arrays are shifted onto the 5 nm grid before they are drawn. The cell width is a multiple of 5 nm, so the mirrored side stays on the grid too. The next run passed DRC with no violation.
