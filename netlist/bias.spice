* bias: single-Vbe mirror reference with fast-charge and power-down
.subckt bias iref fc pd vcc vb gnd

* reference
xqref iref bref eref gnd npn13G2 Nx=4
xrbref iref bref gnd rppd w=2e-6 l=0.5e-6 b=0
xreref eref gnd gnd rppd w=80e-6 l=0.5e-6 b=0
xrroute iref vb Rparasitic R=0.5
xcvb vb gnd cap_cmim w=40e-6 l=40e-6

* power-down
xmpd vb pd gnd gnd sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

* gate inverter
xmpi fcb fc vcc vcc sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmni fcb fc gnd gnd sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6

* replica comparator
xqs sense vb es gnd npn13G2 Nx=1
xmne es fc gnd gnd sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmpt sense fcb vcc vcc sg13_lv_pmos w=1.5e-6 l=0.5e-6 ng=1 as=0.51e-12 ad=0.51e-12 ps=3.68e-6 pd=3.68e-6
xmpp sense fc vcc vcc sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6

* charge gate
xmnh gate sense mid gnd sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xmnf mid fc gnd gnd sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xmph gate sense vcc vcc sg13_lv_pmos w=8e-6 l=0.13e-6 ng=2 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6
xmpf gate fc vcc vcc sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

* charge source
xmcharge vb gate vcc vcc sg13_lv_pmos w=60e-6 l=0.2e-6 ng=6 as=14.4e-12 ad=11.4e-12 ps=82.88e-6 pd=62.28e-6
.ends bias
