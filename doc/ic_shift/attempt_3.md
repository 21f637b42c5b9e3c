# ic_shift, attempt 3: DC tail resistors under each pair

Row: largest shift of a side's DC collector current under drive, at most 25% (project row, power bench).

Change (margin attempt 2 of doc/margin.rst): a resistor from the common node of each pair's two emitter coils to ground, sized for the same DC drop in every stage (power unit 24 mA, driver 12 mA, pre-driver 6 mA), with the same drop added in the reference's emitter so that the mirror holds. The node is a virtual ground for the differential signal, so it degenerates only the pair's summed DC current. Tried at 40 mV and at 100 mV of drop on a scratch copy of the netlist.

Figures (sp and power benches, schematic, 0 dBm in):

| Figure | 40 mV drop | 100 mV drop |
|---|---|---|
| ic_shift at ff_cold | 72.4% | 56.1% |
| Gain at 60 GHz, ss_hot | 14.09 dB | 14.00 dB |
| RF-supply power, tt | 98.4 mW | 90.5 mW |
| Output, ss_hot | 12.34 dBm | 11.93 dBm |

Outcome: not kept. The drop lowers the shift at every corner, but at 100 mV the output at ss_hot is already under its 12 dBm margin target while ff_cold is still at 56.1%, more than twice the row. 56.1% is the best figure of the three attempts.
