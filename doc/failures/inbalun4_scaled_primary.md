# Four-way input balun scaled by its turns ratio

The first cut of netlist/inbalun4.spice took the two-way's input balun and doubled its primary (198.9 pH) with half the tuning capacitor (21.4 fF), on the ideal-transformer argument that two secondary loads reflected into one primary halve its impedance. On the four-way's sp bench at tt with the drawn blocks extracted (`signoff sim signoff/bilkora4.toml sp --corner tt`), the input return loss from 57 to 64 GHz was 7.4 dB against the two-way's 12.4 dB, and the gain was 16.4 dB with a 145 pH pre-driver coil, about 2 dB short of the two-way's 15.3 dB plus 3 dB.

Cause: the balun is loosely coupled (k of 0.73) and tuned on both sides, so its impedance does not scale with the turns ratio. The two secondaries also couple to each other (0.3), so in phase each reads more inductance than alone and its 19.85 fF tuned it well below 60 GHz.

Fix: a sweep of the primary, both tuning capacitors and the secondaries' coupling on the same bench put the primary at 110 pH with 12 fF and each secondary's capacitor at 9 fF, for 20.0 dB return loss at tt and at least 16.1 dB at every corner. The pre-driver coil was then chosen at 125 pH for 18.35 dB gain at tt (Four-way version, Gain).
