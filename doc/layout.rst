Power unit layout
=================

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
-------------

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
-----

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
----------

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
----------------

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
------------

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
-------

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
----------

- The emitter ports are on the buses under the device rows, with the bypass
  row between them and the cell's lower edge, so the coils reach them from
  above on the top metals. That lead belongs to the coil, and no estimate
  holds it yet. A floor plan with the bus on the lower edge was drawn and
  passed DRC and LVS, but it cost 0.34 dB at ss_hot on the unit bench
  (``doc/failures/pu_layout_edge_bus.md``), so it was not kept.
