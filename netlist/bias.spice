* bias: single-Vbe mirror reference with fast-charge and power-down
* The reference current enters at vb, which is the reference's collector node and the bias
* output at once; the drawn route from the macro's iref pin is wire of this net.
.subckt bias vb fc pd vcc gnd

* reference
* Three Nx=1 at 1 mA each run the RF devices' own density, and their 1/gm of about 9 ohm is the
* base impedance. The kit draws the area mismatch once an instance whatever its Nx, so
* they are separate instances, which average it to 5.8% (one instance spreads 10%).
xqref1 vb bref eref1 gnd npn13G2 Nx=1
xqref2 vb bref eref2 gnd npn13G2 Nx=1
xqref3 vb bref eref3 gnd npn13G2 Nx=1
* 242 ohm: the power unit's 80 ohm ballast and 5 ohm feed scaled from a side's 12 emitters to three
* (about 127 ohm), plus beta compensation that lifts vb by the reference's own base current, sized
* to keep the undriven currents at tt and ss_hot where the networks were fitted
xrbref vb bref gnd rppd w=2e-6 l=1.6e-6 b=0
* 2.2 ohm each, 0.73 ohm for the three: the DC resistance of the power unit's emitter coil (about
* 0.18 ohm) scaled from 12 emitters to 3. A kit rsil, because the mirror depends on it and drawn metal
* would extract as 0 ohm; one a device keeps the three columns alike. rsil is mostly its heads, so
* w sets the value: 5.7 um by 0.5 um is 2.19 ohm at tt.
xreref1 eref1 gnd gnd rsil w=5.7e-6 l=0.5e-6 b=0
xreref2 eref2 gnd gnd rsil w=5.7e-6 l=0.5e-6 b=0
xreref3 eref3 gnd gnd rsil w=5.7e-6 l=0.5e-6 b=0
* 1.35 pF keeps vb low-impedance where the reference's 9 ohm rises, yet charges in 0.2 ns
xcvb vb gnd cap_cmim w=30e-6 l=30e-6

* gate inverter
* drives one small gate, minimum size for sleep leakage
xmpi fcb fc vcc vcc sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmni fcb fc gnd gnd sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6

* replica comparator
* one emitter fed 20 to 40 uA against the reference's 1 mA an emitter, so it trips 60 to 110 mV under
* the final vb at every corner
xqs sense vb es gnd npn13G2 Nx=1
* 1 um by 1 um sets the feed
xmpt sense fcb vcc vcc sg13_lv_pmos w=1e-6 l=1e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* precharges sense while fc is low, small so it barely adds to the feed
xmpp sense fc vcc vcc sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* emitter switch, so the replica draws nothing from vb once fc is low
xmne es fc gnd gnd sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

* charge gate, sense NAND fc
* 2 um pull the charge source on in 0.25 ns, and xmnf leaks 4 nA at ff_hot in sleep
xmnh gate sense mid gnd sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmnf mid fc gnd gnd sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
* 8 um turn the charge source off within 0.2 ns of the trip
xmph gate sense vcc vcc sg13_lv_pmos w=8e-6 l=0.13e-6 ng=2 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6
* holds the gate at vcc outside fast-charge
xmpf gate fc vcc vcc sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

* charge source
* 30 um source up to 3 mA, which with the reference's 3 mA charges vb in under 1 ns; l of 0.2 um leaks
* a quarter of a 0.13 um device (22 nA at ff_hot)
xmcharge vb gate vcc vcc sg13_lv_pmos w=30e-6 l=0.2e-6 ng=4 as=7.95e-12 ad=5.7e-12 ps=47.12e-6 pd=31.52e-6

* power-down
* 2 um discharge vb in a few ns on entering sleep; in wake it leaks 7 nA at ff_hot against the 3 mA reference
xmpd vb pd gnd gnd sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
.ends bias
