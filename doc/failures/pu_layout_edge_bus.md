# Emitter bus on the lower edge cost the power unit 0.34 dB of gain

A second floor plan moved each side's emitter bus to the cell's lower edge, where the lumped emitter coil attaches, and keeps the collector band on the top edge and the bypass row below the devices. Each device's emitter leaves on a Metal3 to Metal5 pad and drops 42.5 um to the bus on a 3 um strap of Metal4 and Metal5 in its own channel to the right of its bypass. The bypass top plates are joined by 6 um TopMetal1 bridges over the channels, and the base feed still runs under the bypass row to the middle group. The bus is Metal5 and TopMetal1, 6 um tall. The cell is 165.2 x 65.5 um (10812 um2), and it passes DRC and LVS with `signoff run` on a copy of signoff/pu.toml whose layout key named its GDS.

On the pu_unit bench (extracted) it gave 7.24 dB at ss_hot and 8.29 dB at tt, against 7.59 and 8.70 dB for layout/pu.py on the same bench. The extraction shows where it goes. emp to gnd rose from 9.8 to 32.2 fF, emp to inp from 0.56 to 4.4 fF and each base to emp from 2.3 to between 2.4 and 3.6 fF. Putting 30 fF from each emitter port to ground on the extracted layout/pu.py alone cost 0.31 dB at ss_hot on the same bench, so most of the loss is the straps and bus over the substrate.

Cause: the straps must cross the base feed and the bypass row to reach the lower edge, so about 130 um of emitter wiring a side lies over the substrate and under or beside the feed. The bench kept lemit at 9.9 pH and 0.30 ohm for both floor plans, while the straps and bus of this one fold to about 18.1 pH and 0.39 ohm (same formulas as layout/estimate.py, with the side-by-side coupling of the straps), so the bench understates the loss. Strap 1 crosses the trunk and a bridge, strap 2 a bridge and strap 3 nothing, so the coupling of emitter to base feed is not equal across the groups either.

Earlier cuts of this floor plan were worse. Straps under the bypasses on Metal3 and Metal4 gave 7.03 dB at ss_hot, because they added 8 fF from each base plate to its emitter and the Metal3 bus added 25 fF to ground. A Metal5 strap under the joined TopMetal1 plate strip gave 10 fF from emp to inp.

Fix: none yet. layout/pu.py keeps the floor plan with the bus under the devices, and the script of the edge floor plan was not kept, and the coil lead from that bus to the lower edge remains an open item in doc/layout.rst. A lower-loss way to the edge needs the straps higher above the substrate (the feed and bridges on TopMetal2, the straps on Metal5 and TopMetal1), which has not been drawn.
