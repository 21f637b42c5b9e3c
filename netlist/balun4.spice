* balun4: four-way parallel combining output balun, lumped, Q of 12 at 60 GHz

* Four secondaries in parallel into one 50 ohm output. Each power unit keeps the two-way's
* primary (balun), and its secondary is twice the two-way's inductance with twice its loss,
* so each secondary is the two-way's scaled in impedance by 2 (turns ratio sqrt(2)). In phase,
* each secondary then sees 200 ohm where the two-way's sees 100 ohm, the primary sees the
* two-way's load line, and the four secondaries in parallel load rfout as the two-way's two
* do, so the same 40 fF tunes it. Two series pairs in parallel would need secondaries of half
* the two-way's inductance, 75 pH, where the output strip's own inductance is a larger share
* (Four-way version, Combiner).

.subckt balun4 a1p a1n b1p b1n a2p a2n b2p b2n vcc rfout gnd lbus=1.3p rbus=0.009

* Every half-winding runs from the centre tap outward, so i(l..p1) and i(l..p2) read
* the collector currents directly. The negative K restore the series-aiding sense.

* power unit a1 (chain 1, unit a)
* primary halves as the two-way's; secondary 299.6 pH, twice the two-way's 149.81 pH
la1p1 vcc a1p1_1 34.82p
ra1p1_dc a1p1_1 a1p1_2 0.2793
ra1p1_skin a1p1_2 wa1p 0.931
la1p1_skin a1p1_2 wa1p 7.409p
la1p2 vcc a1p2_1 34.82p
ra1p2_dc a1p2_1 a1p2_2 0.2793
ra1p2_skin a1p2_2 wa1n 0.931
la1p2_skin a1p2_2 wa1n 7.409p
la1s rfout a1s_1 299.62p
ra1s_dc a1s_1 a1s_2 2.4034
ra1s_skin a1s_2 gnd 8.011
la1s_skin a1s_2 gnd 63.76p
* k as the two-way's: 0.6215 from each half to the secondary, 0.3 between halves
ka1p la1p1 la1p2 -0.300
ka1s1 la1p1 la1s -0.6215
ka1s2 la1p2 la1s 0.6215
XCa1 wa1p wa1n cap_cmim w=3.646e-6 l=3.646e-6 ; 20 fF trim, as the two-way's

* power unit b1 (chain 1, unit b)
* primary halves as the two-way's; secondary 299.6 pH, twice the two-way's 149.81 pH
lb1p1 vcc b1p1_1 34.82p
rb1p1_dc b1p1_1 b1p1_2 0.2793
rb1p1_skin b1p1_2 wb1p 0.931
lb1p1_skin b1p1_2 wb1p 7.409p
lb1p2 vcc b1p2_1 34.82p
rb1p2_dc b1p2_1 b1p2_2 0.2793
rb1p2_skin b1p2_2 wb1n 0.931
lb1p2_skin b1p2_2 wb1n 7.409p
lb1s rfout b1s_1 299.62p
rb1s_dc b1s_1 b1s_2 2.4034
rb1s_skin b1s_2 gnd 8.011
lb1s_skin b1s_2 gnd 63.76p
* k as the two-way's: 0.6215 from each half to the secondary, 0.3 between halves
kb1p lb1p1 lb1p2 -0.300
kb1s1 lb1p1 lb1s -0.6215
kb1s2 lb1p2 lb1s 0.6215
XCb1 wb1p wb1n cap_cmim w=3.646e-6 l=3.646e-6 ; 20 fF trim, as the two-way's

* power unit a2 (chain 2, unit a)
* primary halves as the two-way's; secondary 299.6 pH, twice the two-way's 149.81 pH
la2p1 vcc a2p1_1 34.82p
ra2p1_dc a2p1_1 a2p1_2 0.2793
ra2p1_skin a2p1_2 wa2p 0.931
la2p1_skin a2p1_2 wa2p 7.409p
la2p2 vcc a2p2_1 34.82p
ra2p2_dc a2p2_1 a2p2_2 0.2793
ra2p2_skin a2p2_2 wa2n 0.931
la2p2_skin a2p2_2 wa2n 7.409p
la2s rfout a2s_1 299.62p
ra2s_dc a2s_1 a2s_2 2.4034
ra2s_skin a2s_2 gnd 8.011
la2s_skin a2s_2 gnd 63.76p
* k as the two-way's: 0.6215 from each half to the secondary, 0.3 between halves
ka2p la2p1 la2p2 -0.300
ka2s1 la2p1 la2s -0.6215
ka2s2 la2p2 la2s 0.6215
XCa2 wa2p wa2n cap_cmim w=3.646e-6 l=3.646e-6 ; 20 fF trim, as the two-way's

* power unit b2 (chain 2, unit b)
* primary halves as the two-way's; secondary 299.6 pH, twice the two-way's 149.81 pH
lb2p1 vcc b2p1_1 34.82p
rb2p1_dc b2p1_1 b2p1_2 0.2793
rb2p1_skin b2p1_2 wb2p 0.931
lb2p1_skin b2p1_2 wb2p 7.409p
lb2p2 vcc b2p2_1 34.82p
rb2p2_dc b2p2_1 b2p2_2 0.2793
rb2p2_skin b2p2_2 wb2n 0.931
lb2p2_skin b2p2_2 wb2n 7.409p
lb2s rfout b2s_1 299.62p
rb2s_dc b2s_1 b2s_2 2.4034
rb2s_skin b2s_2 gnd 8.011
lb2s_skin b2s_2 gnd 63.76p
* k as the two-way's: 0.6215 from each half to the secondary, 0.3 between halves
kb2p lb2p1 lb2p2 -0.300
kb2s1 lb2p1 lb2s -0.6215
kb2s2 lb2p2 lb2s 0.6215
XCb2 wb2p wb2n cap_cmim w=3.646e-6 l=3.646e-6 ; 20 fF trim, as the two-way's

* collector wiring of the drawn power units
* The extraction holds no wire inductance or resistance, so the collector band and strips
* (lbus, rbus, estimated in doc/layout.rst) sit here in series with each primary half.
lwa1p wa1p wa1p_r {lbus}
rwa1p wa1p_r a1p {rbus}
lwa1n wa1n wa1n_r {lbus}
rwa1n wa1n_r a1n {rbus}
lwb1p wb1p wb1p_r {lbus}
rwb1p wb1p_r b1p {rbus}
lwb1n wb1n wb1n_r {lbus}
rwb1n wb1n_r b1n {rbus}
lwa2p wa2p wa2p_r {lbus}
rwa2p wa2p_r a2p {rbus}
lwa2n wa2n wa2n_r {lbus}
rwa2n wa2n_r a2n {rbus}
lwb2p wb2p wb2p_r {lbus}
rwb2p wb2p_r b2p {rbus}
lwb2n wb2n wb2n_r {lbus}
rwb2n wb2n_r b2n {rbus}

* centre-tap bypasses, damped, one for each chain's pair of units as the two-way's one
* The 10 ohm in series keeps the supply feed and each 1.35 pF from ringing in common mode.
XCd1 vcc vd1 cap_cmim w=30e-6 l=30e-6
XRd1 vd1 gnd gnd rppd w=20e-6 l=0.5e-6 b=0
XCd2 vcc vd2 cap_cmim w=30e-6 l=30e-6
XRd2 vd2 gnd gnd rppd w=20e-6 l=0.5e-6 b=0

* secondary tuning
* The four secondaries in parallel come to the two-way's two, so the two-way's 40 fF matches 50 ohm.
XCs rfout gnd cap_cmim w=5.148e-6 l=5.148e-6

.ends balun4
