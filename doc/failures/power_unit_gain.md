# Power unit short of gain

The plan budgeted 8 dB for the power units. With 32 emitters a side and a 30 pH emitter coil, a unit and the balun gave 3.6 dB into rfout at ss_hot (scratch bench with an ideal drive, schematic). The coil's reactance was about ten times 1/gm, so the collector swing lagged the base by nearly 90 degrees and Cbc fed a real current back into the input. The driver then had to deliver 7.5 dBm into the splitter.

Fix: the units went to 24 emitters a side, which raises the input impedance and the gain by about 1 dB, and the stability search on both units together allows a 10 pH coil, which gives back another 1 to 2 dB. The standing current of 12 mA a side still covers the 11 mA peak of the 100 ohm load line.
