# Stacked emitter bus to the edge cost the pre-driver up to 0.39 dB

The first cut of layout/pre.py ran each side's emitter bus as Metal3 to Metal5, 6.1 um wide, from over the emitters 13.4 um down to the ep port at the bottom edge. It passed DRC and LVS at once (`signoff run signoff/pre.toml`), and gave 2.04, 2.69, 2.94, 0.89 and 1.15 dB at tt, ss_hot, ss_cold, ff_hot and ff_cold on the pre_unit bench (extracted). The schematic with the wire estimates that the networks were fitted with gives 2.33, 2.89, 3.22, 1.22 and 1.54 dB, so the layout cost 0.20 to 0.39 dB, most of the 0.5 dB allowed for drawn wiring.

Cause: the extraction put 3.2 fF from ep to ground and 2.5 fF from ep to inp, nearly all on the bus's Metal3 over the substrate and under the TopMetal1 inp line. Capacitance from the emitter to ground sits across the 205 pH coil and cuts the degeneration that sets the stage's gain. Adding 3 fF from ep to ground on the schematic alone cost 0.23 dB at tt and 0.25 dB at ff_hot on the same bench.

Fix: the Metal3 to Metal5 stack stays only over the emitters (1.8 um tall), and a single Metal5 strip, 4 um wide and centred on the device, runs down to the port. ep to ground fell to 1.7 fF and ep to inp to 1.2 fF, and the bench gives 2.27, 2.87, 3.13, 1.14 and 1.42 dB, 0.03 to 0.13 dB under the schematic with estimates. A 3 um strip gave 0.015 dB more but only 6 mA of electromigration limit, against 4.18 mA with 0 dBm in at ff_hot.
