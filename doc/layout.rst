Layout
======

The four active blocks of the amplifier are drawn: the pre-driver ``pre``, the
driver ``driver``, the bias block ``bias`` and the power unit ``pu``, which
``bilkora_core`` places twice. Each is a short gdstk script in ``layout/``
that places IHP's device PCells, run one at a time in the kit's KLayout Python
by ``layout/pcell.py``, and draws the wiring between them. The scripts share
the layer table, cut arrays, via stacks, labels and the mirrored side of
``layout/draw.py``, and nothing else. ``make layout`` writes
``build/gds/NAME.gds`` for each block, and ``signoff/NAME.toml`` checks it:
DRC in the kit's KLayout deck, LVS against ``netlist/NAME.spice``, the
capacitance-only extraction and one row on the block alone at the five
corners. ``signoff/bilkora.toml`` lists all four with their layout keys, so
every bench of the amplifier simulates them extracted.

Every differential pair is mirror-symmetric about its centre line, with its
HBTs in the PCell's own orientation on both sides. The extraction holds no
inductance and gives the wires no resistance, so each script's ``wiring()``
estimates the wires that carry signal or bias current from their drawn length
and width, with the strip formulas of ``layout/estimate.py``, and the values
are folded into the lumped parts outside the blocks.

.. list-table:: Drawn wiring folded into the lumped parts, one side
   :header-rows: 1

   * - Block and wire
     - L (pH)
     - R (ohm)
     - Folded into
   * - pre-driver base feed
     - 7.1
     - 0.67
     - input balun secondary ends (``lfeed``, ``rfeed``)
   * - pre-driver collector riser
     - 0.8
     - 0.009
     - interstage primary ends (``lcol``, ``rcol``)
   * - pre-driver emitter bus
     - 5.0
     - 0.28
     - ``emitter_pre`` (``lemit``, ``remit``), ahead of the 205 pH coil
   * - driver base feed
     - 19.5
     - 0.42
     - interstage secondary ends (``lfeed``, ``rfeed``)
   * - driver collector band
     - 0.46
     - 0.017
     - splitter primary ends (``lcol``, ``rcol``)
   * - driver emitter bus
     - 3.6
     - 0.081
     - ``emitter_driver`` (``lemit``, ``remit``), ahead of the 31 pH coil
   * - bias iref route
     - 3.4
     - 0.114
     - ``rroute`` in ``bilkora_core``
   * - power unit feed, bus and band
     - see `Wire inductance and resistance`_
     -
     - splitter secondaries, balun primaries, ``emitter``

The driver's base feed is the largest part. It is longer than the interstage's
own half-winding (about 10.6 pH), because the feed must reach two groups a
side. With every fold in place and all four blocks extracted, the sp bench
needed no refit of the windings (13.95 dB at ss_hot with the 28 pH driver coil,
``signoff sim`` sp on commit a51f4d3's tree before the coil change). The
driver's coil then went from 28 to 31 pH, to keep the RF-supply power at tt
under the 115 mW target of ``doc/margin.rst`` (115.9 mW at 28 pH, 113.3 mW at
31 pH, power bench at tt, all four blocks extracted).

Pre-driver
----------

The pre-driver ``pre`` is drawn by ``layout/pre.py`` and checked by
``signoff/pre.toml``. Each side is one npn13G2 PCell of Nx = 3, with its
14 x 14 um cmim bypass on the outer side and its rppd ballast under the base
stub. The p side is drawn once and mirrored about the centre line, and both
HBTs keep the PCell's own orientation. The collector rises through a via stack
into TopMetal2 at the top edge, the emitters drop to the bottom edge, and the
base comes in from the side, so no two of them cross. A substrate ring on gnd
surrounds the cell, which is 66.8 x 20.2 um (1350 um2).

.. figure:: plots/pre_layout.png

   The drawn pre-driver, main layers only (``python3 layout/plot.py``).

inp enters the bypass top plate (TopMetal1) from the side, and the bottom
plate (Metal5) drops through a via stack into a 1.2 um Metal1 stub on the base
contact. A TopMetal1 line joins the plate and the ballast's lower head to the
input shunt, which lies across the centre line. Over the emitters the bus is
Metal3 to Metal5, and from there only a 4 um Metal5 strip runs down, because
capacitance from ep to ground sits across the 205 pH coil and costs gain.

========== ============ ===============================================
Port       Metal        Place
========== ============ ===============================================
inp, inn   TopMetal1    left and right edges, level with the base stub
outp, outn TopMetal2    top edge, on each collector riser
ep, en     Metal5       bottom edge, on each emitter bus
gnd        Metal1       substrate ring, middle of the bottom edge
bp, bn     Metal1       base stub, text only
========== ============ ===============================================

``python3 layout/pre.py --wiring`` estimates the wires of one side, which the
extraction leaves without L and R, by ``layout/estimate.py``'s strip formulas.
The plate row is an upper bound, as the current crosses through the MIM.

============================================ ========= ====== ====== ====== =======
Part                                         Metal     l (um) w (um) L (pH) R (ohm)
============================================ ========= ====== ====== ====== =======
base feed, inp port to the bypass plate      TopMetal1 1.1    2.4    0.2    0.009
bypass plates, across                        TopMetal1 14.0   14.0   4.0    0.021
base tab, bypass rim to the via stack        Metal5    1.0    2.4    0.2    0.043
base stub, via stack to the middle emitter   Metal1    5.2    1.2    2.6    0.595
emitter bus over the device                  Metal3-5  1.0    6.1    0.3    0.006
emitter bus, down to the ep port             Metal5    10.6   4.0    4.7    0.273
collector riser, stack to the outp port      TopMetal2 3.8    6.1    0.8    0.009
shunt line, bypass plate to the shunt        TopMetal1 14.6   2.2    7.4    0.140
============================================ ========= ====== ====== ====== =======

The four base rows (7.1 pH, 0.67 ohm) fold into the input balun's secondary
half (``lfeed``, ``rfeed``), the two emitter rows (5.0 pH, 0.28 ohm) into the
pre-driver's emitter return (``emitter_pre`` in ``netlist/emitter.spice``), and
the riser into the interstage primary half (``lcol``, ``rcol``). The shunt line
is in series with 191 ohm and is left out.

The electromigration limits are the average current densities of the kit's
technology LEF (Metal1 1 mA/um, Metal5 2 mA/um, TopMetal2 16 mA/um, Via1 to
Via4 0.4 mA and TopVia1 1.4 mA a cut). The LEF states no temperature, and the
power unit's section takes the same values from the SG13G2 Process
Specification (Section 2.15) at 105 C, which covers 85 C. A side draws 3.69 mA
at ff_hot undriven and 4.18 mA with 0 dBm in (``signoff sim
signoff/bilkora.toml power --corner ff_hot``, schematic), so the collector tab
binds at 1.3 times the driven current.

================ ================================================ =======
Path, one side   Drawn                                            Limit
================ ================================================ =======
collector tab    Metal1, 5.5 um across the collector contact      5.5 mA
collector cuts   22 Via1, 60 of each of Via2 to Via4, 10 TopVia1  8.8 mA
collector riser  TopMetal2, 6.1 um                                98 mA
emitter cuts     27 Via2, 48 of each of Via3 and Via4             10.8 mA
emitter bus      Metal5, 4 um                                     8 mA
================ ================================================ =======

``signoff run signoff/pre.toml`` ends SIGNOFF PASS (no DRC violation, 7
devices and 7 ports matched), and its extraction gives both sides the same
capacitances (5.7 fF from each base to ground, 3.4 fF from each collector).
Its bench and row are under `Unit rows`_.

Driver
------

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
cover 85 C, at the undriven DC current. That current is largest at ff_hot,
8.0 mA a side and 4.0 mA a device (driver_unit bench, extracted). Base
currents are tens of microamperes, and the substrate ring carries none.

With 0 dBm in, the driver's DC current rises. At ff_hot a side carries
9.18 mA, 4.59 mA a device on average, and over ten fixed-seed mismatch samples
up to 10.27 mA (power bench, ``signoff sim signoff/bilkora.toml power --corner
ff_hot`` on commit 8069b09, four blocks extracted). A side's two devices share
one emitter node, so each device's own mismatch moves its share. With 0 dBm in
a driver device's DC current therefore rises above the collector stack's
4.6 mA at ff_hot over mismatch, and these widths do not hold the Section 2.15
lifetime under full drive.

================================  ==================================================  ==========  ================
Path (one device unless noted)    Drawn                                               Limit (mA)  Undriven DC (mA)
================================  ==================================================  ==========  ================
Collector tab                     Metal1 5.5 um, 22 Via1                              5.5         4.0
Collector stack                   Metal2 to Metal5 2.3 um, 25 cuts of each Via2 to
                                  Via4, 4 TopVia1, 1 TopVia2                          4.6         4.0
Collector band                    TopMetal2 2.3 um                                    36.8        4.0
Emitter cuts, one emitter         6 Via2                                              2.4         1.3
Emitter landing and bus, a side   34 cuts of each Via3 and Via4, Metal5 16.9 um       13.6        8.0
================================  ==================================================  ==========  ================

Bias block
----------

The bias block is drawn by ``layout/bias.py`` from IHP's PCells and is 78.9 x 38.6 um (3046 um2). The 30 x 30 um
bypass fills the left side. Right of it the three reference devices and the replica sit in one row at an 8 um
pitch, and the fast-charge logic lies under the row: PMOS on a vcc rail, five Metal3 tracks, NMOS on the ring.
A Metal3 spine beside the bypass joins the vb bus, the charge source, the power-down switch and the top plate.

.. figure:: plots/bias_layout.png

   The drawn bias block, main layers only (``python3 layout/plot.py``).

Every column is the same: an npn13G2 (Nx = 1) in the PCell's orientation, its collector up to the vb bus, its
base stub down to the base line and its emitter strap down to the pad over its rsil. The replica has its emitter
switch where a reference has its rsil, so it sees the reference's own wiring. iref enters over the middle device
and splits equally, and the emitter currents return along a ground bus under the rsil row to the gnd port over
the middle device. Substrate taps ring the block.

=====  =========  ================================================================
Port   Metal      Place
=====  =========  ================================================================
vb     TopMetal1  left edge on the bypass's top plate, toward the centre-tap feeds
vb     TopMetal1  top edge over the middle device, where iref enters
gnd    TopMetal1  ground bus over the middle device
vcc    Metal2     right edge, on the vcc rail
fc     Metal2     right edge, end of the fc track
pd     Metal2     right edge, end of the pd track
=====  =========  ================================================================

The extraction gives the wires no resistance or inductance, so ``python3 layout/bias.py --wiring`` estimates
them from the script's constants with the strip formulas of ``layout/estimate.py``.

===============================================  =========  ======  =====  =====  ======
Part                                             Metal      l (um)  w      pH     ohm
===============================================  =========  ======  =====  =====  ======
vb bus, iref entry to an outer collector         M3 to M5   8.0     2.4    3.4    0.114
vb bus, first collector to the spine             M3 to M5   9.0     2.4    4.0    0.129
vb strap, spine to the top plate                 TM1        4.5     4.0    1.2    0.024
top plate, strap to the vb port                  TM1        29.0    29.0   8.6    0.021
vb port strap                                    TM1        3.0     6.0    0.7    0.011
spine, bus to the charge source                  M3         21.5    2.0    14.7   1.109
spine, charge source to the power-down switch    M3         6.5     2.0    3.0    0.332
emitter strap, each device                       M3 to M5   3.7     3.0    1.1    0.042
ground bus, outer device to the gnd port         M1 to TM1  8.0     3.0    2.6    0.028
base line, base resistor to the far base         M2         21.5    0.8    17.4   2.768
replica base drop, vb bus to the base line       M3         4.4     1.2    2.0    0.378
sense line, replica collector to the comparator  M3         59.5    0.6    62.3   10.21
vcc rail, port to the charge source              M1, M2     39.0    1.2    32.4   1.899
===============================================  =========  ======  =====  =====  ======

The vb path from the bus to the port (0.19 ohm, 15 pH) is common to the four centre-tap feeds and is left out,
because each feed is 5 ohm. The iref route (0.114 ohm) is ``rroute`` in ``bilkora_core``, in series with the
reference current source, so it moves nothing. The emitter strap and the
ground bus add 0.04 to 0.07 ohm to each 2.19 ohm rsil, which lifts vb by at most 0.1 mV at 1 mA.

Wire widths follow the maximum current densities of the SG13G2 Process Specification (Rev. 1.2, Section 2.15, 11
years at 105 C, which covers 85 C). At 85 C the bench reference is 3.58 mA, 1.19 mA a device.

====================  ==========================================  =======  ===============================
Path                  Drawn                                       Limit    DC at 85 C
====================  ==========================================  =======  ===============================
collector, a device   Metal1 tab 1.8 um (1 mA/um), 8 Via1          1.8 mA   1.19 mA
collector contact     PCell's 1.65 um bar, 5 contacts' worth      1.5 mA   1.19 mA
emitter, a device     PCell's 8 Via1, 9 Via2, 22 Via1 on the pad  3.2 mA   1.19 mA
rsil head             contact bar in place of 16 contacts         1.76 mA  1.19 mA
vb bus                Metal3 to Metal5, 2.4 um                    14.4 mA  1.19 mA and the base currents
iref entry            4 TopVia1 (1.4 mA each)                     5.6 mA   3.58 mA
ground bus            Metal1 to TopMetal1, 3 um                   72 mA    3.58 mA at the port
spine and its strap   Metal3 2 um, 3 TopVia1                      4 mA     base currents, under 0.6 mA
====================  ==========================================  =======  ===============================

The specification limits rsil by its contacts, and the kit's rsil PCell rates each at 0.11 mA. The charge source
and the vcc rail carry up to 3 mA for about a nanosecond at each wake-up and nothing at DC.

Power unit
----------

The power unit ``pu`` is drawn by ``layout/pu.py``, a gdstk script that places
IHP's device PCells and draws the wiring between them. ``make layout`` writes
``build/gds/pu.gds``, and ``signoff/pu.toml`` checks it against
``netlist/pu.spice``. The same cell is placed twice in ``bilkora_core``.

Each side is one row of three npn13G2 devices of four emitters, one device a
ballast group, and every group is the same column: the device at the top, the
emitter bus under it, then the group's rppd ballast and cap_cmim bypass. The p
side is on the left, and the n side is its mirror image about the centre line,
except that every HBT keeps the PCell's own orientation. The collectors leave
upward into a TopMetal2 band along the top edge, the emitters drop straight
into a stacked bus directly under the row, and the base feeds come in from the
two sides along the bottom.

.. figure:: plots/pu_layout.png

   The drawn power unit, main layers only (``python3 layout/plot.py``).

Device choice
~~~~~~~~~~~~~

The kit's fixed one-emitter ``npn13G2`` cell from ``sg13g2_pr.gds`` was drawn
first, as an array of twelve cells a side. After extraction the array's wiring
cost 1.2 to 1.8 dB of unit gain, so the unit moved to one Nx = 4 device a
group. That device is IHP's npn13G2 PCell, run in the kit's KLayout Python by
``layout/pcell.py``, and it passes the kit's DRC deck as long as its "npn13G2"
texts are kept, because the deck knows an HBT by them
(``doc/failures/pu_layout_multi_emitter_drc.md``).

The other devices come from IHP's PCells as well, run one at a time by
``layout/pcell.py``, which writes each as a flat cell into
``build/gds/pcells/``. The gate contact of the sleep switch is drawn by
``pu.py``, because the nmos PCell leaves the gate without one.

.. list-table:: Devices of one side
   :header-rows: 1

   * - Part
     - Cell
     - Size
   * - Devices
     - npn13G2 PCell, 3 in a row
     - Nx = 4, 22 um pitch
   * - Ballast
     - rppd PCell, one a group
     - w = 2.5 um, l = 0.5 um, b = 0
   * - Bypass
     - cmim PCell, one a group
     - 20 x 20 um
   * - Sleep switch
     - nmos PCell, one a side
     - w = 1 um, l = 0.13 um

The sizes are constants at the top of ``layout/pu.py`` and must match
``netlist/pu.spice``. The cell is 140.4 x 58.5 um (8206 um2).

Ports
~~~~~

Every port is a pin label on metal in the top cell. The group base nodes are
text labels on the Metal2 base stubs, so benches can probe
``v(xcore.xpua.bp1)`` and its siblings in the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Place
   * - inp, inn
     - TopMetal1
     - left and right edges, on the base feed along the bottom
   * - outp, outn
     - TopMetal2
     - middle of each collector band, along the top edge
   * - emp, emn
     - Metal5 (bus of Metal3 to Metal5)
     - middle of each emitter bus, under the device row
   * - pd
     - Metal2
     - left end of the line along the bottom, which joins both switches
   * - gnd
     - Metal1
     - substrate ring, labelled at the left edge
   * - bp1 to bp3, bn1 to bn3
     - Metal2 (text only)
     - base stub of each group, counted from the outer edge

Floor plan
~~~~~~~~~~

The group column repeats at 22 um, which is the bypass with its Metal5 rim
and a 0.8 um gap, so the devices sit at that pitch too and every device sees
exactly the same base, emitter and collector wiring. The only difference
between groups is their place along the bus, the band and the feed, each of
which is joined at the middle group.

Each collector goes up through its own via stack from Metal2 to TopMetal2,
which stands on the device and reaches its collector contact through a short
Metal1 tab. The TopMetal2 band lies directly on the three stacks, so there are
no collector strips, and outp is labelled at the middle device.

The emitter bus (Metal3 to Metal5, 6.8 um tall) reaches up over the emitters
themselves, so a device's own emitter path is its 36 Via2 cuts and nothing
more. emp is labelled on the bus under the middle device. The lumped coil
outside must attach there and not at an end of the bus, because an end would
add up to 44 um of bus to the far device.

Under the bus, a 2 um Metal1 and Metal2 stub runs down from each device's base
contact to a via stack on a Metal5 tab of its own bypass's bottom plate. The
ballast sits left of the stub, with its upper head joined to the stub on
Metal1 and its lower head taken up to TopMetal1 and onto the bypass's top
plate. The base crosses the emitter bus on the lower metals and never comes
near the collectors, which keeps the base-to-collector (Miller) capacitance at
0.07 fF a group.

The three top plates are joined into one TopMetal1 strip. inp enters it from
the side along a 6 um TopMetal1 feed under the bypass row, which turns up into
the middle plate, so the outer groups are one pitch of 19 um wide plate away
from the middle one. The feed is kept below the bypasses and away from the
bus and the band. The sleep switch sits under the feed next to the inp port,
with its drain on the feed, its source on the substrate ring and its gate on
the pd line. The substrate ring (Activ, pSD, contacts and Metal1) surrounds
both sides and is the gnd port.

Wire inductance and resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extraction holds capacitance only, so the inductance and resistance of the
wires are estimated by ``python3 layout/estimate.py`` from the constants in
``layout/pu.py``. The inductance is the partial self-inductance of a straight
strip,

    L = 0.2 l [ln(2l/(w+t)) + 0.5 + (w+t)/(3l)] nH, with l, w and t in mm,

where t is the summed thickness of the metals that carry the strip. The
resistance is the sheet resistance times l/w, with the metals in parallel.
Sheet resistances and thicknesses are the values of the kit's technology LEF,
sg13g2_tech.lef (Metal1 0.135 ohm/sq and 0.40 um, Metal2 to Metal5 0.103 ohm/sq
and 0.45 um, TopMetal1 0.021 ohm/sq and 2.0 um, TopMetal2 0.0145 ohm/sq and 3.0
um). The vertical via stacks are left out.

.. list-table:: Wires of one side (``python3 layout/estimate.py``)
   :header-rows: 1

   * - Part
     - Metal
     - Length (um)
     - Width (um)
     - L (pH)
     - R (ohm)
   * - Base feed, inp to the middle group
     - TopMetal1
     - 35.0
     - 6.0
     - 19.2
     - 0.123
   * - Base feed, up into the middle plate
     - TopMetal1
     - 5.0
     - 5.0
     - 1.3
     - 0.021
   * - Base feed, middle plate to an outer plate
     - TopMetal1
     - 22.0
     - 18.9
     - 6.9
     - 0.024
   * - Base stub, bypass rim to the base, each group
     - Metal1 + Metal2
     - 10.3
     - 2.0
     - 5.3
     - 0.301
   * - Emitter bus, middle device to an outer one
     - Metal3 + Metal4 + Metal5
     - 22.0
     - 6.8
     - 10.2
     - 0.111
   * - Collector band, middle device to an outer one
     - TopMetal2
     - 22.0
     - 8.0
     - 9.0
     - 0.040
   * - Ground ring, gnd label to the far side
     - Metal1
     - 170.5
     - 1.0
     - 204.6
     - 23.021

The lumped parts outside the core see a side's three groups together, so each
wire is folded into one series value for the side. With equal group currents
I, the stored energy of the wiring is matched to that of one element carrying
3I. A part that carries all three currents counts in full, a part of one group
(the base stub) counts a third, and the two outer arms count 2/9 of one arm.
The outer arms' currents run in opposite directions along one line, so their
mutual inductance (3.05 pH for two 22 um filaments end to end) is subtracted,
giving (2 L_arm - 2 M) / 9. Coupling between the three base stubs, 22 um apart,
is left out.

.. list-table:: Folded values for one side (``python3 layout/estimate.py``)
   :header-rows: 1

   * - Parameter
     - Parts
     - L (pH)
     - R (ohm)
   * - ``lfeed``, ``rfeed`` (splitter)
     - feed and riser in full, plate arms, stubs
     - 23.2
     - 0.249
   * - ``lbus``, ``rbus`` (balun)
     - band arms
     - 1.3
     - 0.009
   * - ``lemit``, ``remit`` (``emitter``)
     - bus arms
     - 1.6
     - 0.025

The folded values hold for the side as a whole. An outer device also sees its
own arm, so it is degenerated by 10.2 pH more than the middle one. Because the
coil carries all three currents, every device already sees three times the
coil's value (67 pH for the 22.4 pH coil), so the outer devices are about 15%
more degenerated at 60 GHz. At DC the arm's 0.111 ohm drops 0.5 mV at
4 mA, which costs an outer device about 2% of its current. The feed is mostly
the 35 um run from the side to the middle group, which all three groups share,
so it folds into the splitter's secondary as a whole.

The ground ring carries no RF current by design, because the emitter coils
return to ground outside the core. The ring only ties the substrate and sinks
the sleep switches' leakage.

Electromigration
~~~~~~~~~~~~~~~~

The widths are checked against the maximum current densities of the SG13G2
Process Specification, Rev. 1.2, Section 2.15 (11 years at 105 C, which covers
85 C). A side carries 12 to 15 mA DC and about 25 mA at its RF peak, a third
of that in each device, and the peak is checked against the DC limits as a
margin.

.. list-table:: Current limits of one side's paths
   :header-rows: 1

   * - Path
     - Drawn
     - Limit
     - Carries, DC / peak
   * - Collector tab, a device
     - 30 Via1 (0.4 mA each) on 7.4 um of Metal1
     - 12 mA
     - 5 / 8.3 mA
   * - Collector via stack, a device
     - 80 cuts each of Via2 to Via4, 14 TopVia1, 4 TopVia2
     - 19.6 mA (TopVia1 at 1.4 mA)
     - 5 / 8.3 mA
   * - Collector band
     - TopMetal2, 8 um (16 mA/um)
     - 128 mA
     - 15 / 25 mA
   * - Emitter cuts, a device
     - 36 Via2 (0.4 mA each)
     - 14.4 mA
     - 5 / 8.3 mA
   * - Emitter bus
     - Metal3 to Metal5, 6.8 um (2 mA/um each)
     - 40.8 mA
     - 15 / 25 mA at the port, a third on each arm

Base currents are tens of microamperes, far under every base wire's limit and
the rppd's 1.2 mA/um.

Verification
~~~~~~~~~~~~

``signoff run signoff/pu.toml`` runs the kit's KLayout DRC deck, Magic and
netgen LVS, the capacitance extraction, the unit's own bench at the five
corners and the planted layout fault. ``signoff extract signoff/pu.toml pu``
writes the extracted netlist in seconds while iterating.

The bench ``benches/pu_unit.sp`` drives one unit from a 1 V differential
source behind 25 ohm at 60 GHz. The bases are biased as in the amplifier,
from a 3 mA reference proportional to absolute temperature into a copy of
``bias``, through the same 5 ohm rsil feed and ideal chokes. The collectors
drive the balun itself (``netlist/balun.spice``, with its own ``lbus`` and
``rbus``) on its 50 ohm load. The second primary draws copies of this unit's
collector currents through two current-controlled sources, so the secondary
carries both units' share as in the amplifier and the unit sees its own share
of the load. Each emitter returns through the block that ``bilkora_core``
uses, ``netlist/emitter.spice`` (``lemit`` of 1.6 pH and ``remit`` of
0.025 ohm in series with a 22.4 pH ``coil``), so the bench and the amplifier
share one source.

The row ``unit_gain`` holds the operating power gain, the power that the unit
delivers into the balun over the power into its bases, to at least 7 dB at
every corner, which is the budget's 7 dB a stage at ss_hot. The operating
gain leaves out the source's mismatch, because the splitter is tuned to the
unit's input and not to 25 ohm. The bench also prints the transducer gain to
the unit's half of the 50 ohm load (``gt_db``, balun loss included) and each
side's collector current.

The planted fault ``tests/faults/layout_floating_base.patch`` stops the Metal1
base stub of the n side's middle group short of its base contact, so that
device's base floats, and LVS catches it.

Results
~~~~~~~

``signoff run signoff/pu.toml`` on this layout ends SIGNOFF PASS. The kit's
DRC deck finds no violation, LVS matches 20 devices and 8 ports against
``netlist/pu.spice``, and the planted fault is caught by LVS as an unmatched
base net.

.. list-table:: Extracted wiring capacitance, p side (pex of ``signoff run signoff/pu.toml``, 202.8 fF in the whole cell)
   :header-rows: 1

   * - Between
     - fF
   * - outp and gnd
     - 14.4
   * - outp and emp
     - 9.5
   * - emp and gnd
     - 9.8
   * - inp and gnd
     - 15.2
   * - each of bp1 to bp3 and gnd
     - 7.2 to 7.9
   * - each of bp1 to bp3 and inp
     - 3.1 to 4.1
   * - each of bp1 to bp3 and emp
     - 2.3 to 2.5
   * - each of bp1 to bp3 and outp
     - 0.07
   * - neighbouring bases (bp1 and bp2, bp2 and bp3)
     - 1.4
   * - inp and emp
     - 0.56
   * - inp and inn
     - 0.48
   * - pd and gnd (both sides)
     - 13.6

.. list-table:: pu_unit bench, operating power gain and side current (one run a corner)
   :header-rows: 1

   * - Corner
     - Extracted gain (dB)
     - Schematic gain (dB)
     - Extracted transducer gain (dB)
     - Side current (mA)
   * - tt
     - 8.72
     - 8.75
     - 6.00
     - 12.86
   * - ss_hot
     - 7.60
     - 7.61
     - 5.36
     - 15.16
   * - ss_cold
     - 8.16
     - 8.29
     - 5.69
     - 10.53
   * - ff_hot
     - 9.21
     - 9.14
     - 6.17
     - 16.04
   * - ff_cold
     - 9.71
     - 9.78
     - 6.40
     - 11.02

The extracted column, the transducer gain and the currents are from
``signoff run signoff/pu.toml``, and the schematic column from ``signoff sim
signoff/pu.toml pu_unit --schematic``. The bench's emitter returns and balun
are those of ``bilkora_core`` and ``netlist/balun.spice`` with the folded
values above. The layout costs 0.03 dB at tt and under 0.01 dB at ss_hot on
this bench, because the unit is matched to neither its source nor its load
here. In the amplifier, where the splitter and the balun resonate with the
unit, the same extraction cost about 1.4 dB before the networks were refitted
(``doc/margin.rst``). The earlier floor plan, with the three groups in stacked
rows, cost 0.34 dB at ss_hot on the same bench
(``doc/failures/pu_layout_unequal_rows.md``).

Open items
~~~~~~~~~~

- The emitter ports are on the buses under the device rows, with the bypass
  row between them and the cell's lower edge, so the coils reach them from
  above on the top metals. That lead belongs to the coil, and no estimate
  holds it yet. A floor plan with the bus on the lower edge was drawn and
  passed DRC and LVS, but it cost 0.34 dB at ss_hot on the unit bench
  (``doc/failures/pu_layout_edge_bus.md``), so it was not kept.

Unit rows
---------

Each drawn block has one row on itself at the five corners. The pre-driver's
and the driver's benches (``benches/pre_unit.sp``, ``benches/driver_unit.sp``)
build the whole chain from 50 ohm to 50 ohm as ``bilkora_core`` does, with
every other block schematic, and take the 60 GHz operating power gain at the
block's own ports: the power into the next winding over the power into its
bases. Each limit is the least figure over the five corners of the block's
schematic with the wire loads that the networks were fitted with (2 and 3 fF a
node for the pre-driver, 3 and 5 fF for the driver), less 0.5 dB for the drawn
wiring. The bias block's bench (``benches/bias_unit.sp``) times vb from the
power-down edge to within 2 mV of its final value, against 25 ns.

.. list-table:: Unit gain at 60 GHz (dB), ``signoff sim ... --schematic`` on commit 2cb72eb's netlists
   :header-rows: 1

   * - Corner
     - pre, fitted schematic
     - pre, bare schematic
     - driver, fitted schematic
     - driver, bare schematic
   * - tt
     - 1.70
     - 1.31
     - 9.88
     - 10.12
   * - ss_hot
     - 2.32
     - 1.93
     - 8.54
     - 8.71
   * - ss_cold
     - 2.63
     - 2.27
     - 9.03
     - 9.29
   * - ff_hot
     - 0.71
     - 0.24
     - 10.78
     - 10.98
   * - ff_cold
     - 1.01
     - 0.61
     - 11.23
     - 11.54

The rows are 0.2 dB for the pre-driver and 8.0 dB for the driver. The
extracted figures are in the README's table and the datasheet. The extracted
pre-driver reads above its bare schematic, because its drawn collector
capacitance (3.4 fF) stands in for the 3 fF that the interstage was tuned
with. The drawn driver loses up to 0.64 dB against its bare schematic at
ff_cold, most of it to 4.9 fF from each collector to ground in its via stacks
(``doc/failures/driver_layout_collector_capacitance.md``).
