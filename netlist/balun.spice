* balun: two-way parallel combining output balun, lumped, Q of 12 at 60 GHz

.subckt balun ap an bp bn vcc rfout gnd

* Every half-winding runs from the centre tap outward, so i(lap1) and i(lap2) read
* the collector currents directly. The negative K restore the series-aiding sense.

* power unit a
* 48 pH halves and a 153 pH secondary: 100 ohm differential at the collectors, with the
* unit's 30 fF of output capacitance, while both secondaries share the 50 ohm load
lap1 vcc ap1_1 47.00p
rap1_dc ap1_1 ap1_2 0.3770
rap1_skin ap1_2 ap 1.2566
lap1_skin ap1_2 ap 10.00p
lap2 vcc ap2_1 47.00p
rap2_dc ap2_1 ap2_2 0.3770
rap2_skin ap2_2 an 1.2566
lap2_skin ap2_2 an 10.00p
las rfout as_1 149.81p
ras_dc as_1 as_2 1.2017
ras_skin as_2 gnd 4.0055
las_skin as_2 gnd 31.88p
* k of 0.75 from the whole primary to the secondary (0.605 from each half), 0.3 between halves
kap lap1 lap2 -0.300
kas1 lap1 las -0.605
kas2 lap2 las 0.605
XCap ap an cap_cmim w=3.243e-6 l=3.243e-6 ; 16 fF trims the primary resonance to 60 GHz with the 12-emitter unit

* power unit b
* windings as for power unit a
lbp1 vcc bp1_1 47.00p
rbp1_dc bp1_1 bp1_2 0.3770
rbp1_skin bp1_2 bp 1.2566
lbp1_skin bp1_2 bp 10.00p
lbp2 vcc bp2_1 47.00p
rbp2_dc bp2_1 bp2_2 0.3770
rbp2_skin bp2_2 bn 1.2566
lbp2_skin bp2_2 bn 10.00p
lbs rfout bs_1 149.81p
rbs_dc bs_1 bs_2 1.2017
rbs_skin bs_2 gnd 4.0055
lbs_skin bs_2 gnd 31.88p
kbp lbp1 lbp2 -0.300
kbs1 lbp1 lbs -0.605
kbs2 lbp2 lbs 0.605
XCbp bp bn cap_cmim w=3.243e-6 l=3.243e-6 ; 16 fF trims the primary resonance to 60 GHz with the 12-emitter unit

* centre-tap bypass, damped
* The 10 ohm in series keeps the supply feed and this 1.35 pF from ringing in common mode.
XCd vcc vd cap_cmim w=30e-6 l=30e-6
XRd vd gnd gnd rppd w=20e-6 l=0.5e-6 b=0

* secondary tuning
XCs rfout gnd cap_cmim w=6.053e-6 l=6.053e-6 ; 56 fF with both secondaries sets the match to 50 ohm

.ends balun
