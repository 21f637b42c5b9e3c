* balun: two-way parallel combining output balun, lumped, Q of 12 at 60 GHz

.subckt balun ap an bp bn vcc rfout gnd lbus=1.3p rbus=0.009

* Every half-winding runs from the centre tap outward, so i(lap1) and i(lap2) read
* the collector currents directly. The negative K restore the series-aiding sense.

* power unit a
* 35.6 pH halves and a 153 pH secondary, refitted at five corners for the extracted unit
* (doc/margin.rst). The drawn collector wiring and the extracted collector capacitance had
* pulled the earlier 48 pH halves below 60 GHz.
lap1 vcc ap1_1 34.82p
rap1_dc ap1_1 ap1_2 0.2793
rap1_skin ap1_2 wap 0.931
lap1_skin ap1_2 wap 7.409p
lap2 vcc ap2_1 34.82p
rap2_dc ap2_1 ap2_2 0.2793
rap2_skin ap2_2 wan 0.931
lap2_skin ap2_2 wan 7.409p
las rfout as_1 149.81p
ras_dc as_1 as_2 1.2017
ras_skin as_2 gnd 4.0055
las_skin as_2 gnd 31.88p
* k of 0.77 from the whole primary to the secondary (0.6215 from each half), 0.3 between halves
kap lap1 lap2 -0.300
kas1 lap1 las -0.6215
kas2 lap2 las 0.6215
XCap wap wan cap_cmim w=3.646e-6 l=3.646e-6 ; 20 fF trim

* power unit b
* windings as for power unit a
lbp1 vcc bp1_1 34.82p
rbp1_dc bp1_1 bp1_2 0.2793
rbp1_skin bp1_2 wbp 0.931
lbp1_skin bp1_2 wbp 7.409p
lbp2 vcc bp2_1 34.82p
rbp2_dc bp2_1 bp2_2 0.2793
rbp2_skin bp2_2 wbn 0.931
lbp2_skin bp2_2 wbn 7.409p
lbs rfout bs_1 149.81p
rbs_dc bs_1 bs_2 1.2017
rbs_skin bs_2 gnd 4.0055
lbs_skin bs_2 gnd 31.88p
kbp lbp1 lbp2 -0.300
kbs1 lbp1 lbs -0.6215
kbs2 lbp2 lbs 0.6215
XCbp wbp wbn cap_cmim w=3.646e-6 l=3.646e-6 ; 20 fF trim

* collector wiring of the drawn power unit
* The extraction holds no wire inductance or resistance, so the collector band and strips
* (lbus, rbus, estimated in doc/layout.rst) sit here in series with each primary half.
lwap wap wap_r {lbus}
rwap wap_r ap {rbus}
lwan wan wan_r {lbus}
rwan wan_r an {rbus}
lwbp wbp wbp_r {lbus}
rwbp wbp_r bp {rbus}
lwbn wbn wbn_r {lbus}
rwbn wbn_r bn {rbus}

* centre-tap bypass, damped
* The 10 ohm in series keeps the supply feed and this 1.35 pF from ringing in common mode.
XCd vcc vd cap_cmim w=30e-6 l=30e-6
XRd vd gnd gnd rppd w=20e-6 l=0.5e-6 b=0

* secondary tuning
XCs rfout gnd cap_cmim w=5.148e-6 l=5.148e-6 ; 40 fF with both secondaries sets the match to 50 ohm

.ends balun
