# Driver loses more than 0.5 dB to its collector capacitance at four corners

After the fix in driver_layout_feed_under_band.md, layout/driver.py passes `signoff run signoff/driver.toml` with the unit_gain row met at every corner (least 8.78 dB at ss_hot against 8.7 dB). Against the schematic without wire loads it still loses 0.58 dB at tt, 0.43 dB at ss_hot, 0.57 dB at ss_cold, 0.57 dB at ff_hot and 0.76 dB at ff_cold.

Cause: the collector carries 4.9 fF to gnd and 2.4 fF to ep a side (extracted). Trials on copies of the script showed where it sits. The two stacks from Metal2 to TopMetal2 are the largest part, because the extraction adds a fringe of about 25 to 40 aF/um of edge to the substrate for every metal of a stack (the kit's Magic extraction rules). With the band on Metal2 and no stack, which the ports would not allow, outp to gnd was still 2.8 fF and outp to ep 1.9 fF, and the loss at ff_cold 0.61 dB. Tabs, a shorter band and a ring 4 um further away each moved outp to gnd by less than 0.2 fF. Most of outp to ep is next to the device's own contacts. A collector on the top metal within 0.5 dB of the schematic at ff_cold was not found.

A refit of the splitter can win much of it back. With the splitter's cp lowered from 11.24 to 8 fF on the same bench, the extracted driver gave 10.53 dB at tt and 11.97 dB at ff_cold, 0.20 and 0.32 dB under the schematic with the splitter as it stands (the schematic itself gains 0.30 dB at tt and 0.38 dB at ff_cold at the lower cp). Against the schematic that still holds its estimated wire loads (5 fF on each collector, 3 fF on each input), the drawn driver loses 0.28 dB at tt and 0.36 dB at ff_cold.

Fix: none in the block yet. The splitter has not been refitted on the extracted driver.
