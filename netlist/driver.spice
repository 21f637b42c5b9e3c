* driver: degenerated differential driver, 6 mA a side
.subckt driver inp inn outp outn ep en gnd

* devices, two Nx=3 a side, 6 emitters at 1 mA each (mirror density, doc/margin.rst)
xqp1 outp bp1 ep gnd npn13G2 Nx=3
xqp2 outp bp2 ep gnd npn13G2 Nx=3
xqn1 outn bn1 en gnd npn13G2 Nx=3
xqn2 outn bn2 en gnd npn13G2 Nx=3

* ballast, 75 ohm each (600 ohm-emitter rule), bypassed so RF skips it
xrbp1 inp bp1 gnd rppd w=4e-6 l=0.88e-6 b=0
xrbp2 inp bp2 gnd rppd w=4e-6 l=0.88e-6 b=0
xrbn1 inn bn1 gnd rppd w=4e-6 l=0.88e-6 b=0
xrbn2 inn bn2 gnd rppd w=4e-6 l=0.88e-6 b=0
xcbp1 inp bp1 cap_cmim w=14e-6 l=14e-6
xcbp2 inp bp2 cap_cmim w=14e-6 l=14e-6
xcbn1 inn bn1 cap_cmim w=14e-6 l=14e-6
xcbn2 inn bn2 cap_cmim w=14e-6 l=14e-6

* The emitters leave at ports ep and en for their coils, which are lumped in bilkora_core.
.ends driver
