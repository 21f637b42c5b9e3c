* driver: degenerated differential driver, 8 mA a side
.subckt driver inp inn outp outn gnd le=22p

* devices, two Nx=8 a side, 16 emitters at 0.5 mA each (mirror density)
xqp1 outp bp1 ep gnd npn13G2 Nx=8
xqp2 outp bp2 ep gnd npn13G2 Nx=8
xqn1 outn bn1 en gnd npn13G2 Nx=8
xqn2 outn bn2 en gnd npn13G2 Nx=8

* ballast, 75 ohm each (600 ohm-emitter rule), bypassed so RF skips it
xrbp1 inp bp1 gnd rppd w=4e-6 l=0.88e-6 b=0
xrbp2 inp bp2 gnd rppd w=4e-6 l=0.88e-6 b=0
xrbn1 inn bn1 gnd rppd w=4e-6 l=0.88e-6 b=0
xrbn2 inn bn2 gnd rppd w=4e-6 l=0.88e-6 b=0
xcbp1 inp bp1 cap_cmim w=14e-6 l=14e-6
xcbp2 inp bp2 cap_cmim w=14e-6 l=14e-6
xcbn1 inn bn1 cap_cmim w=14e-6 l=14e-6
xcbn2 inn bn2 cap_cmim w=14e-6 l=14e-6

* emitter degeneration, 22 pH against the search's least stable 10 pH, which
* holds the RF supply under 120 mW at tt with 0 dBm in
xlep ep gnd coil l={le}
xlen en gnd coil l={le}

* wire estimates
cwbp inp gnd 3f
cwbn inn gnd 3f
cwcp outp gnd 5f
cwcn outn gnd 5f
.ends driver
