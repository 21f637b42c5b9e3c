# First bias layout hid resistance in the mirror's emitter path

The first cut of layout/bias.py passed DRC, LVS and the bias_unit row at every corner (`signoff run signoff/bias.toml`), but its wiring estimate (strip formulas of layout/estimate.py) showed resistance that the capacitance-only extraction leaves out. Each emitter strap was 3.7 um of Metal3, 1.8 um wide (0.21 ohm), and the ground bus under the rsil row was Metal1 to Metal3 (0.10 ohm from an outer device to the gnd port). That is 0.21 to 0.31 ohm in series with each 2.19 ohm rsil, about 12% of the resistor that the mirror copies from the power unit's emitter path. By hand it lifts vb by about 0.3 mV at 1 mA a device, about 1% of every mirrored current, and no simulation of the extracted block would show it. The vb bus (Metal3 alone, 0.73 ohm from the iref entry to the spine) also dropped about 0.2 mV under the base currents at ss_hot.

Cause: the first cut sized these wires for electromigration only, and the extraction has no wire resistance to flag them.

Fix: the emitter straps are 3 um wide on Metal3 to Metal5 (0.042 ohm), the ground bus is stacked from Metal1 to TopMetal1 (0.028 ohm to an outer device), and the vb bus is Metal3 to Metal5 (0.24 ohm from the entry to the spine). DRC, LVS and the row still pass, and the area is unchanged.
