# Multi-emitter trial failed DRC twice

A trial of layout/pu.py with one npn13G2 of Nx = 4 a group (IHP's PCell through layout/pcell.py, trial configuration in build/, `signoff run ... --only drc,lvs`) matched in LVS but failed the KLayout deck twice.

- nSDB.e, 24 errors at the base contacts: pu.py copied the PCell's polygons but not its texts. The deck recognises an HBT only where its TRANS marker meets an "npn13G2" text, so without the text the base contact bars counted as plain contacts inside nSD:block. Fix: pcell() keeps the PCell's labels.
- V2.c1, 81 errors on the n side: the device was placed at the mirrored x of its first emitter, but it extends to the right of that origin, so the mirrored Via2 arrays fell off its emitter Metal2. Fix: Side.place() moves a device's origin by its span on the mirrored side.

After both fixes the trial passed DRC and LVS. The one-emitter layout was not affected by either.
