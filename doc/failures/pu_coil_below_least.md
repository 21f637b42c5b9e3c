# Power-unit coil fitted below the stability search's least value

The first fit of margin attempt 1 (doc/margin.rst) refitted the windings and the emitter coils on the sp bench at the five corners, with the power-unit coil allowed down to 10 pH, the least value of the first cut. It chose 18 pH, with K above 5 and |delta| under 0.96 in the sp bench at every corner. `make stability` on that netlist (scratch copy, schematic, five corners) then gave 20 pH as the least stable power-unit coil for the 12-emitter unit with the new splitter and balun (the routine takes the stage with its windings open at the far side; at 20 pH its worst point is |delta| of 0.956 at 1 GHz at ff_cold, so a candidate of 15 pH failed somewhere). The sp bench cannot see this, because the 50 ohm ports and the lossy neighbours load the stage.

Fix: the fit was run again with 20.5 pH as the floor of the power-unit coil, and the netlist carries 24 pH. `make stability` on that netlist gave 20 pH as the least value. After the later refits for the drawn power unit it gives 15 pH, against 24 pH in the emitter path (doc/stability.rst). Any later refit of the windings or of the power unit has to be followed by `make stability` before its figures are used.
