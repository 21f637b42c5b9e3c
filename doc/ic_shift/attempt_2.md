# ic_shift, attempt 2: 1 mA an emitter, shunt-matched pre-driver, refitted networks

Row: largest shift of a side's DC collector current under drive, at most 25% (project row, power bench).

Change (margin attempt 1 of doc/margin.rst): the current density doubled to 1 mA an emitter with the emitter counts halved (power unit 12 emitters a side, driver two Nx=3 a side, pre-driver Nx=3), a 382 ohm differential input shunt on the pre-driver with its coil from 350 to 205 pH, driver coil 28 pH, power-unit coils 24 pH, and the four transformer networks refitted at the five corners at once.

Figures (power bench, schematic, 0 dBm in, runs in build/work/margin/final_power of that revision):

| Corner | ic_shift |
|---|---|
| tt | 38.9% |
| ss_hot | 21.0% |
| ss_cold | 53.0% |
| ff_hot | 28.2% |
| ff_cold | 81.3% |

Outcome: met at ss_hot only. The gain that ss_hot needs drives the cold and fast corners harder, and a stiff-Vbe stage rectifies in step with its drive (doc/ic_shift.rst). Kept, because it bought the gain and power margins of the binding rows.
