* pre: degenerated differential pre-driver, 3 mA a side
.subckt pre inp inn outp outn gnd le=350p

* devices, 6 emitters at 0.5 mA each (tables, mirror density)
xqp outp bp ep gnd npn13G2 Nx=6
xqn outn bn en gnd npn13G2 Nx=6

* ballast, 100 ohm (600 ohm-emitter rule), bypassed so RF skips it
xrbp inp bp gnd rppd w=4e-6 l=1.27e-6 b=0
xrbn inn bn gnd rppd w=4e-6 l=1.27e-6 b=0
xcbp inp bp cap_cmim w=14e-6 l=14e-6
xcbn inn bn cap_cmim w=14e-6 l=14e-6

* emitter degeneration, 350 pH against the search's least stable 30 pH, so the
* stage stays a linear buffer at 0 dBm in and the driver is not overdriven
xlep ep gnd coil l={le}
xlen en gnd coil l={le}

* wire estimates
cwbp bp gnd 2f
cwbn bn gnd 2f
cwcp outp gnd 3f
cwcn outn gnd 3f
.ends pre
