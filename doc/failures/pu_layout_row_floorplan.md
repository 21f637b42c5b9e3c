# Row floor plan gave unequal base feeds and too much wiring capacitance

The first floor plan, drawn when the schematic had eight devices a group, put a side's 24 devices in one row, with each group's ballast and bypass between the groups and one TopMetal1 feed from inp along the row. It passed DRC and LVS, but the feed reached the three groups after 8, 92 and 177 um of 2.4 um TopMetal1, which is 3, 78 and 173 pH by the strip formula in layout/estimate.py, so the far group would hardly be driven at 60 GHz. The 520 um long row also carried 132 fF from outp to gnd and 113 fF from emp to gnd (extracted, `signoff extract`, first cut), and the unit's 60 GHz transducer gain at tt fell from 7.74 dB on the schematic to 5.39 dB extracted (pu_unit bench, tt).

Fix: the groups became three rows, stacked under the collector band, with the three bypasses in one column at the side whose TopMetal1 top plates form the feed. The far groups are now 25 um of 19 um wide TopMetal1 (8 pH) from the middle one. With eight devices a group, as then, the area fell from 31049 to 16086 um2 and outp to gnd fell to 59 fF. The price is that the top row's emitters reach the bus through 50 um more strap than the bottom row's (see doc/layout.rst).
