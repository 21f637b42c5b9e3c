# ic_shift, attempt 1: fewer power-unit emitters and a buffered pre-driver

Row: largest shift of a side's DC collector current under drive, at most 25% (project row, power bench).

Change: the power unit went from 32 to 24 emitters a side, the pre-driver's emitter coil from 20 to 350 pH so that the stage became a linear buffer, and the driver's coil from 15 to 22 pH. The input balun, interstage and splitter were retuned for flat gain and input match at tt, ss_hot and ff_cold. The whole attempt is written up in doc/failures/overdrive_power.md.

Figures (power bench, schematic, 0 dBm in):

| Corner | ic_shift before | ic_shift after |
|---|---|---|
| tt | 262% | 42% |
| worst of the five corners | | 64.5% (ff_cold) |
| best of the five corners | | 25.0% |

Outcome: the pre-driver and driver came out of deep compression and the supply power at tt fell from 191 to 119 mW, but the row stayed missed at every corner but one. Kept, because it was the change that brought the 120 mW row in.
