Pre-driver layout
=================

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
half, the two emitter rows (5.0 pH, 0.28 ohm) into the emitter coil of
``bilkora_core`` (xlpep, xlpen), and the riser into the interstage primary
half. The shunt line is in series with 191 ohm and is left out.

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
The row ``unit_gain`` holds the 60 GHz power into the interstage over the
power into the pre-driver, in the whole chain from 50 ohm
(``benches/pre_unit.sp``), to 0.7 dB. That is the least schematic figure with
the former wire estimates (1.22 dB at ff_hot, with 3 fF a collector and 2 fF a
base, as the networks were fitted) less 0.5 dB. The extracted block gives
1.14 dB at ff_hot and costs 0.03 to 0.13 dB against that schematic over the
five corners.
