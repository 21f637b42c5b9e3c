Driver layout
-------------

The driver is drawn by ``layout/driver.py`` and checked by ``signoff/driver.toml``
against ``netlist/driver.spice``. A side holds two npn13G2 PCells of Nx = 3, each
with its own rppd ballast and cap_cmim bypass, as two groups mirrored about the
side's own middle (bypass, ballast column, device, device, ballast column,
bypass), so both devices see the same wiring. The n side mirrors the p side
about the centre line, and every HBT keeps the PCell's own orientation. The cell
is 132.6 x 22.1 um (2930.5 um2).

.. figure:: plots/driver_layout.png

   The drawn driver, main layers only (``python3 layout/plot.py``).

Each collector takes Via1 along its whole contact and rises in a 2.3 um stack to
a short TopMetal2 band (outp, top edge). The emitters land on Metal3 and drop to
a Metal5 bus that runs straight down to ep at the lower edge. Each base is
strapped along its whole contact on Metal1 and Metal2, out under the bus to the
bottom plate of its bypass, and the ballast beside the bypass joins the strap to
the top plate. inp enters on a TopMetal2 plane over the outer bypass (not
connected to it) and runs along the bottom to a stem in the middle of the side,
whose arms reach both top plates. The arms stay 10.8 um below the band, because
at 7 um they gave 0.40 fF from inp to outp. The trunk runs 4.25 um under the
outer arm, and their mutual inductance (about 3.2 pH) leaves the outer group's
feed about 6.5 pH shorter than the inner group's.

============  =========  ================================================
Port          Metal      Place
============  =========  ================================================
inp, inn      TopMetal2  left and right edges, along the bottom
outp, outn    TopMetal2  middle of each collector band, at the top edge
ep, en        Metal5     middle of each emitter bus, at the lower edge
gnd           Metal1     substrate ring, labelled at the left edge
============  =========  ================================================

The base nodes carry text labels (bp1, bp2, bn1, bn2, counted from the outer
edge) on their Metal2 straps. The extraction holds capacitance only, so
``python3 layout/driver.py --wiring`` lists the wires of one side that carry
current, with the strip formulas of ``layout/estimate.py``:

======================================  ===============  ===========  ======  =======
Part                                    Metal            l x w (um)   L (pH)  R (ohm)
======================================  ===============  ===========  ======  =======
Base feed, plane over the outer bypass  TopMetal2        15.0 x 18.0  4.0     0.012
Base feed, trunk to the middle          TopMetal2        17.9 x 2.3   9.0     0.113
Base feed, stem up to the arms          TopMetal2        4.2 x 3.0    1.1     0.021
Base feed, arm to a group               TopMetal2        13.9 x 2.2   6.4     0.092
Base feed, landing into the top plate   TopMetal1        3.3 x 5.7    0.7     0.012
Base strap, bypass rim to the device    Metal1 + Metal2  10.1 x 1.3   5.7     0.454
Emitter bus, landing to ep              Metal5           13.2 x 16.9  3.6     0.081
Collector band, a device to outp        TopMetal2        5.4 x 2.3    1.7     0.034
======================================  ===============  ===========  ======  =======

The widths follow the maximum current densities of the SG13G2 Process
Specification, Rev. 1.2, Section 2.15, which hold for 11 years at 105 C and so
cover 85 C. The DC current is largest at ff_hot, 8.0 mA a side and 4.0 mA a
device (driver_unit bench, extracted). Base currents are tens of microamperes,
and the substrate ring carries none.

================================  ==================================================  ==========  =======
Path (one device unless noted)    Drawn                                               Limit (mA)  DC (mA)
================================  ==================================================  ==========  =======
Collector tab                     Metal1 5.5 um, 22 Via1                              5.5         4.0
Collector stack                   Metal2 to Metal5 2.3 um, 25 cuts of each Via2 to
                                  Via4, 4 TopVia1, 1 TopVia2                          4.6         4.0
Collector band                    TopMetal2 2.3 um                                    36.8        4.0
Emitter cuts, one emitter         6 Via2                                              2.4         1.3
Emitter landing and bus, a side   34 cuts of each Via3 and Via4, Metal5 16.9 um       13.6        8.0
================================  ==================================================  ==========  =======
