* pu: differential power unit, three groups of four one-emitter npn13G2 a side, base ballast a group, sleep switch

.subckt pu inp inn outp outn emp emn pd gnd

* positive side
* 12 emitters a side at about 1 mA each (the reference's density, doc/margin.rst), as one-emitter
* devices because only the kit's one-emitter cell passes DRC; at 1 mA an emitter fT at ss_hot is
* about 25% above its value at 0.5 mA, and the 12 mA a side still covers the 11 mA peak of the load line
XQp1_1 outp bp1 emp gnd npn13G2 Nx=1
XQp1_2 outp bp1 emp gnd npn13G2 Nx=1
XQp1_3 outp bp1 emp gnd npn13G2 Nx=1
XQp1_4 outp bp1 emp gnd npn13G2 Nx=1
XQp2_1 outp bp2 emp gnd npn13G2 Nx=1
XQp2_2 outp bp2 emp gnd npn13G2 Nx=1
XQp2_3 outp bp2 emp gnd npn13G2 Nx=1
XQp2_4 outp bp2 emp gnd npn13G2 Nx=1
XQp3_1 outp bp3 emp gnd npn13G2 Nx=1
XQp3_2 outp bp3 emp gnd npn13G2 Nx=1
XQp3_3 outp bp3 emp gnd npn13G2 Nx=1
XQp3_4 outp bp3 emp gnd npn13G2 Nx=1
* ballast of 80 ohm typical, 86 ohm at ss_cold, under the 100 ohm that keeps breakdown near BVcer
XRp1 inp bp1 gnd rppd w=2.5e-6 l=0.5e-6 b=0
XRp2 inp bp2 gnd rppd w=2.5e-6 l=0.5e-6 b=0
XRp3 inp bp3 gnd rppd w=2.5e-6 l=0.5e-6 b=0
* 0.6 pF bypass, 4 ohm at 60 GHz against the base of a group
XCp1 inp bp1 cap_cmim w=20e-6 l=20e-6
XCp2 inp bp2 cap_cmim w=20e-6 l=20e-6
XCp3 inp bp3 cap_cmim w=20e-6 l=20e-6

* negative side
* 12 emitters a side at about 1 mA each (the reference's density, doc/margin.rst), as one-emitter
* devices because only the kit's one-emitter cell passes DRC; at 1 mA an emitter fT at ss_hot is
* about 25% above its value at 0.5 mA, and the 12 mA a side still covers the 11 mA peak of the load line
XQn1_1 outn bn1 emn gnd npn13G2 Nx=1
XQn1_2 outn bn1 emn gnd npn13G2 Nx=1
XQn1_3 outn bn1 emn gnd npn13G2 Nx=1
XQn1_4 outn bn1 emn gnd npn13G2 Nx=1
XQn2_1 outn bn2 emn gnd npn13G2 Nx=1
XQn2_2 outn bn2 emn gnd npn13G2 Nx=1
XQn2_3 outn bn2 emn gnd npn13G2 Nx=1
XQn2_4 outn bn2 emn gnd npn13G2 Nx=1
XQn3_1 outn bn3 emn gnd npn13G2 Nx=1
XQn3_2 outn bn3 emn gnd npn13G2 Nx=1
XQn3_3 outn bn3 emn gnd npn13G2 Nx=1
XQn3_4 outn bn3 emn gnd npn13G2 Nx=1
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

* wire estimates
Cwbp inp gnd 5f
Cwbn inn gnd 5f
Cwcp outp gnd 8f
Cwcn outn gnd 8f
Cwep emp gnd 5f
Cwen emn gnd 5f
.ends pu
