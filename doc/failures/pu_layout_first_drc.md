# First power-unit layout failed the kit's DRC deck

The first GDS from layout/pu.py gave 236 violations in the KLayout deck (`signoff run signoff/pu.toml --only drc,lvs`, row floor plan). Three causes:

- The contact rows of the substrate ring's vertical and horizontal strips overlapped at the mirrored corner, so KLayout saw contact bars (CntB.a, CntB.a1, CntB.b, M1.c1).
- Each group's emitter plate was one Metal3 and Metal4 rectangle of 56 by 30 um. Both sides are over 30 um, so the deck asks for slits (Slt.c.M3, Slt.c.M4).
- The plate's Via3 array overlapped the emitter bus's own array on a different grid (V3.b).

Fix: the horizontal ring strips start their contacts past the vertical strip, the emitter plates became one 2 um strap a device, and a strap's Via3 array stops 0.5 um short of the bus. The next run passed DRC with no violation.
