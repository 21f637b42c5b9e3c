Power unit layout
=================

The power unit ``pu`` is drawn by ``layout/pu.py``, a gdstk script that places
the kit's device cells and draws the wiring between them. ``make layout``
writes ``build/gds/pu.gds``, and ``signoff/pu.toml`` checks it against
``netlist/pu.spice``. The same cell is placed twice in ``bilkora_core``.

Each side is an array of one-emitter npn13G2 devices, one row for each ballast
group, with the group's rppd ballast and cap_cmim bypass at the outer edge of
its row. The p side is on the left, and the n side is its mirror image about
the centre line, except that every HBT keeps the kit cell's own orientation.
Collectors leave upward to a TopMetal2 band along the top edge, emitters leave
downward to a stacked bus along the bottom edge, and the base feeds come in
from the two sides.

.. figure:: plots/pu_layout.png

   The drawn power unit, main layers only (``python3 layout/plot.py``).

Device choice
-------------

The devices are the kit's fixed ``npn13G2`` cell from ``sg13g2_pr.gds``,
repeated, one emitter (Ae = 0.07 x 0.90 um) a cell, because the present
schematic repeats one-emitter devices and LVS compares device for device.

The fixed cell is not the only device that passes, though. IHP's npn13G2 PCell,
run in the kit's KLayout Python by ``layout/pcell.py``, gave GDS for Nx = 4
and Nx = 8 that passed the kit's DRC deck on its own. A whole power unit with
one Nx = 4 device a group (``EMITTERS = 4``, ``DEVICES_PER_GROUP = 1``) passed
DRC, and LVS matched it to a copy of ``netlist/pu.spice`` with one Nx = 4
device a group. The deck knows an HBT by its "npn13G2" text, so the PCell's
texts must be kept (``doc/failures/pu_layout_multi_emitter_drc.md``). The
script draws either kind, so moving the schematic to multi-emitter devices
needs only the two constants to change. The trial's figures are under
Results below.

The other devices come from IHP's KLayout PCells, run one at a time by
``layout/pcell.py``, which writes each as a flat cell into
``build/gds/pcells/``. The gate contact of the sleep switch is drawn by
``pu.py``, because the nmos PCell leaves the gate without one.

.. list-table:: Devices of one side
   :header-rows: 1

   * - Part
     - Cell
     - Size
   * - Devices
     - npn13G2 (kit cell), 3 rows of 4
     - Nx = 1, pitch 7.2 um across and 25 um between rows
   * - Ballast
     - rppd PCell, one a group
     - w = 2.5 um, l = 0.5 um, b = 0
   * - Bypass
     - cmim PCell, one a group
     - 20 x 20 um
   * - Sleep switch
     - nmos PCell, one a side
     - w = 1 um, l = 0.13 um

The device counts and sizes are constants at the top of ``layout/pu.py`` and
must match ``netlist/pu.spice``. A change there needs only the constants to
change, because the floor plan follows them. The cell is 135.4 x 86.9 um
(11633 um2).

Ports
-----

Every port is a pin label on metal in the top cell. The group base nodes are
text labels on the Metal2 base rails, so benches can probe
``v(xcore.xpua.bp1)`` and its siblings in the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Place
   * - inp, inn
     - TopMetal1
     - left and right edges, at the middle row
   * - outp, outn
     - TopMetal2
     - collector bands along the top edge
   * - emp, emn
     - Metal5 (bus of Metal3 to Metal5)
     - emitter buses along the bottom edge
   * - pd
     - Metal2
     - left end of the line along the bottom, which joins both switches
   * - gnd
     - Metal1
     - substrate ring, labelled at the left edge
   * - bp1 to bp3, bn1 to bn3
     - Metal2 (text only)
     - base rail of each row, top row first

Floor plan
----------

In a row, a Metal1 stub runs down from each base to the row's base rail (Metal1
and Metal2). The rail ends in a via stack on a Metal5 tab of the bypass's
bottom plate. The ballast sits beside the bypass, with its upper head taken up
to the same bottom plate on Metal5 and its lower head taken up to TopMetal1.

The three bypass top plates are joined into one TopMetal1 column, and inp
enters that column at the middle row, so the outer groups are 25 um of 19 um
wide TopMetal1 away from the middle one (8 pH). The sleep switch sits next to
the inp port, with its drain on the feed, its source on the substrate ring and
its gate on the pd line.

Each collector goes up through its own via stack from Metal2 to TopMetal2,
which stands on the cell itself and reaches the cell's collector contact
through a short Metal1 tab, and a 2.4 um TopMetal2 strip over each column joins
the stacks of the three rows to the band. The collector's lower metals are kept
that short because their fringe capacitance to the substrate dominated outp's
load in the first floor plan. Each emitter leaves the cell's Metal2 through
nine Via2 cuts onto a Metal3 jog, and a 2 um Metal4 and Metal5 strap between
the columns carries the emitters of a column down to the bus. The substrate
ring (Activ, pSD, contacts and Metal1) surrounds both sides and is the gnd
port.

Note that the rows see different collector and emitter wiring. The top row
reaches the collector band directly but has 50 um more emitter strap than the
bottom row, and the bottom row the reverse. The sum is the same for every
device, but the emitter part degenerates the top row more (see the table
below). A stacked array cannot avoid this, and a single row of devices was
worse, because its base feeds differed by up to 170 um
(``doc/failures/pu_layout_row_floorplan.md``).

Wire inductance and resistance
------------------------------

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
um). Mutual coupling between parallel straps is left out, so the figures for
one strap do not divide by the number in parallel. For four straps at 7.2 um
pitch the coupling brings the effective value to about half of one strap's, not
a quarter.

.. list-table:: Wires of one side (``python3 layout/estimate.py``, 4 devices a group)
   :header-rows: 1

   * - Part
     - Metal
     - Length (um)
     - Width (um)
     - In parallel
     - L of one (pH)
     - R of one (ohm)
   * - Base feed, port to bypass column
     - TopMetal1
     - 11.0
     - 2.2
     - 1
     - 5.0
     - 0.105
   * - Base feed, column to an outer group
     - TopMetal1
     - 25.0
     - 18.9
     - 1
     - 8.3
     - 0.028
   * - Base rail, bypass to the group's middle
     - Metal1 + Metal2
     - 18.4
     - 2.0
     - 1
     - 11.4
     - 0.538
   * - Emitter straps, top row to bus
     - Metal4 + Metal5
     - 58.0
     - 2.0
     - 4
     - 48.8
     - 1.493
   * - Emitter straps, middle row to bus
     - Metal4 + Metal5
     - 33.0
     - 2.0
     - 4
     - 24.1
     - 0.850
   * - Emitter straps, bottom row to bus
     - Metal4 + Metal5
     - 8.0
     - 2.0
     - 4
     - 3.7
     - 0.206
   * - Emitter bus, middle to end
     - Metal3 + Metal4 + Metal5
     - 13.6
     - 8.0
     - 1
     - 4.9
     - 0.058
   * - Collector strips, top row to band
     - TopMetal2
     - 2.8
     - 2.4
     - 4
     - 0.7
     - 0.017
   * - Collector strips, middle row to band
     - TopMetal2
     - 27.8
     - 2.4
     - 4
     - 16.1
     - 0.168
   * - Collector strips, bottom row to band
     - TopMetal2
     - 52.8
     - 2.4
     - 4
     - 37.0
     - 0.319
   * - Collector band, middle to end
     - TopMetal2
     - 12.3
     - 8.0
     - 1
     - 3.9
     - 0.022
   * - Ground ring, gnd label to the far side
     - Metal1
     - 178.9
     - 1.0
     - 1
     - 216.3
     - 24.145

The ground ring carries no RF current by design: the emitter coils return to
ground outside the core, and the ring only ties the substrate and sinks the
sleep switches' leakage. The base feed of the middle group is the port strip
alone, and the outer groups add the column part. For the lumped parts outside
the core we suggest folding the port strip into the splitter's secondaries,
the band and the middle-row strips into the balun's primaries, and the
bottom-row straps and the bus into the emitter coils. The remaining row-to-row
differences stay in the layout.

Electromigration
----------------

The widths are checked against the maximum current densities of the SG13G2
Process Specification, Rev. 1.2, Section 2.15 (11 years at 105 C, which covers
85 C). A side carries 12 to 15 mA DC and about 25 mA at its RF peak, and the
peak is checked against the DC limits as a margin.

.. list-table:: Current limits of one side's paths
   :header-rows: 1

   * - Path
     - Drawn
     - Limit
     - Carries, DC / peak
   * - Collector tab, a device
     - 10 Via1 (0.4 mA each) on 2.4 um of Metal1
     - 4.0 mA
     - 1.25 / 2.1 mA
   * - Collector via stack, a device
     - Via2 to Via4 arrays, 4 TopVia1, 1 TopVia2
     - 5.6 mA (TopVia1 at 1.4 mA)
     - 1.25 / 2.1 mA
   * - Collector strip, a column
     - TopMetal2, 2.4 um (16 mA/um)
     - 38 mA
     - 3.8 / 6.3 mA
   * - Collector band
     - TopMetal2, 8 um
     - 128 mA
     - 15 / 25 mA
   * - Emitter cuts, a device
     - 9 Via2 (0.4 mA each)
     - 3.6 mA
     - 1.25 / 2.1 mA
   * - Emitter strap, a column
     - Metal4 + Metal5, 2 um (2 mA/um each)
     - 8 mA
     - 3.8 / 6.3 mA
   * - Emitter bus
     - Metal3 to Metal5, 8 um
     - 48 mA
     - 15 / 25 mA

Base currents are tens of microamperes, far under every base wire's limit and
the rppd's 1.2 mA/um.

Verification
------------

``signoff run signoff/pu.toml`` runs the kit's KLayout DRC deck, Magic and
netgen LVS, the capacitance extraction, the unit's own bench at the five
corners and the planted layout fault. ``signoff extract signoff/pu.toml pu``
writes the extracted netlist in seconds while iterating.

The bench ``benches/pu_unit.sp`` drives one unit from a 1 V differential
source behind 25 ohm at 60 GHz. The bases are biased as in the amplifier,
from a 2 mA reference proportional to absolute temperature into a copy of
``bias``, through the same 5 ohm rsil feed and ideal chokes. The collectors
drive the balun itself (``netlist/balun.spice``) on its 50 ohm load. The
second primary draws copies of this unit's collector currents through two
current-controlled sources, so the secondary carries both units' share as in
the amplifier and the unit sees its own share of the load. Each emitter
returns through the same parts as in ``bilkora_core`` (the drawn-bus estimate
of 9.9 pH and 0.30 ohm and a 14.1 pH ``coil``), whose values are copied into
the bench and must follow that file.

The row ``unit_gain`` holds the operating power gain, the power that the unit
delivers into the balun over the power into its bases, to at least 7 dB at
every corner, which is the budget's 7 dB a stage at ss_hot. The operating
gain leaves out the source's mismatch, because the splitter is tuned to the
unit's input and not to 25 ohm. The bench also prints the transducer gain to
the unit's half of the 50 ohm load (``gt_db``, balun loss included) and each
side's collector current.

The planted fault ``tests/faults/layout_floating_base.patch`` leaves out the
base stub of one device on the n side, and LVS catches it.

Results
-------

These figures are from the layout with four one-emitter devices a group
(``make layout``), ``netlist/pu.spice`` as committed with the margin work, and
the balun and emitter returns as retuned for the extracted unit.

The kit's DRC deck finds no violation, and LVS matches 38 devices and 8 ports
against a copy of ``netlist/pu.spice`` without its wire-estimate capacitors
(``signoff run`` on a copy of ``signoff/pu.toml`` that names that schematic,
which ends SIGNOFF PASS with the spec row and the fault). With the committed
schematic, LVS refuses the ideal ``Cw*`` capacitors (see Open items). The
planted fault is caught by LVS, which finds the floating base as an unmatched
net.

.. list-table:: Extracted wiring capacitance, p side (``signoff extract``, 310.8 fF in the whole cell)
   :header-rows: 1

   * - Between
     - fF
   * - outp and gnd
     - 23.4
   * - outp and emp
     - 12.7
   * - emp and gnd
     - 26.8
   * - inp and gnd
     - 15.1
   * - each of bp1 to bp3 and gnd
     - 14.6 to 15.1
   * - each of bp1 to bp3 and emp
     - 2.6 to 3.7
   * - each of bp1 to bp3 and outp
     - 0.5 to 0.7
   * - pd and gnd (both sides)
     - 18.5

.. list-table:: pu_unit bench, operating power gain and side current (``signoff sim``, one run a corner)
   :header-rows: 1

   * - Corner
     - Extracted gain (dB)
     - Schematic gain, with the Cw estimates (dB)
     - Extracted transducer gain (dB)
     - Side current (mA)
   * - tt
     - 8.21
     - 8.93
     - 5.93
     - 11.98
   * - ss_hot
     - 7.06
     - 7.72
     - 5.09
     - 14.35
   * - ss_cold
     - 7.48
     - 8.28
     - 5.36
     - 9.93
   * - ff_hot
     - 8.88
     - 9.50
     - 6.33
     - 14.69
   * - ff_cold
     - 9.23
     - 10.02
     - 6.51
     - 10.08

The row holds at every corner on the extracted unit, with 0.06 dB to spare at
ss_hot. The balun is now tuned for the extracted unit, so the schematic column
runs slightly detuned and overstates what the layout costs.

Before the balun was retuned (47 pH halves, 16 fF trim, 24 pH coils, and the
lumped load of an earlier version of the bench), we split the layout's cost at
ss_hot by deleting groups of extracted capacitors in copies of the run's deck.
The base-to-collector capacitance (about 3.6 fF a side then) cost 0.32 dB and
the emitter's capacitance to gnd 0.24 dB, while the collector's capacitance to
gnd cost nothing once the primary was tuned for it. Moving the array 3 um away
from the feed column and narrowing the collector strips to 2.4 um then cut the
base-to-collector part to 2.2 fF.

The multi-emitter trial (one Nx = 4 device a group, 8863 um2, same bench and
balun) gave 8.59 dB extracted against 8.97 dB on its bare schematic at tt,
and 7.44 against 7.78 dB at ss_hot, at 12.3 and 14.6 mA a side. That is
0.38 dB more than the one-emitter layout at both corners, with less area.

Open items
----------

- ``netlist/pu.spice`` still holds its wire-estimate capacitors, which LVS
  refuses as ideal elements, so ``signoff run signoff/pu.toml`` fails LVS
  until they are removed. The extracted netlist replaces them.
- The top row's emitters are degenerated more than the bottom row's (50 um
  more strap). Against the coil that all twelve devices share this is about
  a sixth more degeneration for the top row. Multi-emitter devices would
  shorten the array.
- The bench copies the emitter returns of ``bilkora_core`` (9.9 pH, 0.30 ohm
  and a 14.1 pH coil), which must follow that file.
