* pu: differential power unit, three npn13G2 Nx=4 a side, each with its own base ballast, sleep switch

.subckt pu inp inn outp outn emp emn pd gnd

* positive side
* 12 emitters a side at about 1 mA each (the reference's density); at 1 mA an emitter fT at ss_hot
* is about 25% above its value at 0.5 mA, and 12 mA a side covers the 11 mA peak of the load line.
* Nx=4 rather than four one-emitter cells, because the array's wiring cost 1.2 dB more after extraction.
XQp1 outp bp1 emp gnd npn13G2 Nx=4
XQp2 outp bp2 emp gnd npn13G2 Nx=4
XQp3 outp bp3 emp gnd npn13G2 Nx=4
* ballast of 80 ohm typical, 86 ohm at ss_cold, under the 100 ohm that keeps breakdown near BVcer
XRp1 inp bp1 gnd rppd w=2.5e-6 l=0.5e-6 b=0
XRp2 inp bp2 gnd rppd w=2.5e-6 l=0.5e-6 b=0
XRp3 inp bp3 gnd rppd w=2.5e-6 l=0.5e-6 b=0
* 0.6 pF bypass, 4 ohm at 60 GHz against the base of a group
XCp1 inp bp1 cap_cmim w=20e-6 l=20e-6
XCp2 inp bp2 cap_cmim w=20e-6 l=20e-6
XCp3 inp bp3 cap_cmim w=20e-6 l=20e-6

* negative side
* 12 emitters a side at about 1 mA each (the reference's density); at 1 mA an emitter fT at ss_hot
* is about 25% above its value at 0.5 mA, and 12 mA a side covers the 11 mA peak of the load line.
* Nx=4 rather than four one-emitter cells, because the array's wiring cost 1.2 dB more after extraction.
XQn1 outn bn1 emn gnd npn13G2 Nx=4
XQn2 outn bn2 emn gnd npn13G2 Nx=4
XQn3 outn bn3 emn gnd npn13G2 Nx=4
* ballast of 80 ohm typical, 86 ohm at ss_cold, under the 100 ohm that keeps breakdown near BVcer
XRn1 inn bn1 gnd rppd w=2.5e-6 l=0.5e-6 b=0
XRn2 inn bn2 gnd rppd w=2.5e-6 l=0.5e-6 b=0
XRn3 inn bn3 gnd rppd w=2.5e-6 l=0.5e-6 b=0
* 0.6 pF bypass, 4 ohm at 60 GHz against the base of a group
XCn1 inn bn1 cap_cmim w=20e-6 l=20e-6
XCn2 inn bn2 cap_cmim w=20e-6 l=20e-6
XCn3 inn bn3 cap_cmim w=20e-6 l=20e-6

* sleep switches
* Minimum width, because the drain junction loads the bases at 60 GHz and the switch only sinks leakage.
XMp inp pd gnd gnd sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMn inn pd gnd gnd sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

.ends pu
