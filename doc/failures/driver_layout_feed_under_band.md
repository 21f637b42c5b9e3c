# Driver's base feed under the collector band cost gain

The first floor plan of layout/driver.py passed DRC and LVS at 2625.5 um2, but on the driver_unit bench it lost 0.79 dB at tt and 1.02 dB at ff_cold against the schematic without wire loads (10.72 and 12.29 dB, `signoff sim signoff/driver.toml driver_unit` with and without `--schematic`). The TopMetal2 arms of the base feed ran 7 um under the collector band, which gave 0.40 fF from inp to outp a side. Dropping groups of extracted capacitors from the netlist one at a time put 0.14 dB (tt) and 0.17 dB (ff_cold) on that coupling alone, 0.31 and 0.39 dB on outp to gnd (5.1 fF) and 0.15 and 0.22 dB on outp to ep (3.0 fF).

Cause: on this bench the driver is loaded by the tuned splitter, so every femtofarad on the collector counts, and capacitance from inp to outp counts about five times as much as to ground. The feed had to cross the device row somewhere between the two bypasses, and it crossed next to the band.

Fix: the arms moved 10.8 um below the band, where the extraction finds no coupling to it, with the trunk along the lower edge. The collector stacks were narrowed from 4.0 to 2.3 um and the emitter bus below the landing became Metal5 alone. The loss fell to 0.58 dB at tt and 0.76 dB at ff_cold, which is still more than 0.5 dB (driver_layout_collector_capacitance.md).
