* inbalun4: 50 ohm single-ended input to the two chains' pre-driver bases
* One primary between two centre-tapped secondaries, each secondary the two-way's (inbalun)
* and loaded by its own pre-driver; kab, the coupling of the two secondaries, is the splitter's.
* In phase each secondary also carries the other's flux and reads more inductance than alone.
* The primary (110 pH, near the two-way's 99 pH), its 12 fF and each secondary's 9 fF were
* fitted to 50 ohm on the four-way's sp bench at tt with the drawn blocks extracted
* (Four-way version, Input balun).
.subckt inbalun4 rfin ap an act bp bn bct gnd lp=110p ls=242.4p k=0.727 kab=0.3 cp=12f cs=9f
+ lfeed=7.1p rfeed=0.67

* secondary halves and the cross coupling that gives k overall
.param khalf = 0.4
.param kcross = {k*sqrt((1+khalf)/2)}
.param kab4 = {kab*(1+khalf)/2}
.param w0 = {2*3.14159265*60e9}
.param lsh = {ls/(2*(1+khalf))}

* primary, grounded at one end so rfin sits at 0 V DC
lp rfin pa {lp*47/48}
rp pa pb {w0*lp/48}
rps pb gnd {w0*lp/14.4}
lps pb gnd {w0*lp/(14.4*2*3.14159265*20e9)}

* secondary a, centre tap to chain 1's bias feed
la1 sap a1a {lsh*47/48}
ra1 a1a a1b {w0*lsh/48}
ra1s a1b act {w0*lsh/14.4}
la1s a1b act {w0*lsh/(14.4*2*3.14159265*20e9)}
la2 act a2a {lsh*47/48}
ra2 a2a a2b {w0*lsh/48}
ra2s a2b san {w0*lsh/14.4}
la2s a2b san {w0*lsh/(14.4*2*3.14159265*20e9)}

* secondary b, centre tap to chain 2's bias feed
lb1 sbp b1a {lsh*47/48}
rb1 b1a b1b {w0*lsh/48}
rb1s b1b bct {w0*lsh/14.4}
lb1s b1b bct {w0*lsh/(14.4*2*3.14159265*20e9)}
lb2 bct b2a {lsh*47/48}
rb2 b2a b2b {w0*lsh/48}
rb2s b2b sbn {w0*lsh/14.4}
lb2s b2b sbn {w0*lsh/(14.4*2*3.14159265*20e9)}

kaa la1 la2 {khalf}
kbb lb1 lb2 {khalf}
kpa1 lp la1 {kcross}
kpa2 lp la2 {kcross}
kpb1 lp lb1 {kcross}
kpb2 lp lb2 {kcross}
kab11 la1 lb1 {kab4}
kab12 la1 lb2 {kab4}
kab21 la2 lb1 {kab4}
kab22 la2 lb2 {kab4}

* tuning
xcp rfin gnd cap_cmim w={sqrt(cp/1.5e-3)} l={sqrt(cp/1.5e-3)}
xcsa sap san cap_cmim w={sqrt(cs/1.5e-3)} l={sqrt(cs/1.5e-3)}
xcsb sbp sbn cap_cmim w={sqrt(cs/1.5e-3)} l={sqrt(cs/1.5e-3)}

* base feeds
* The pre-driver's extraction holds no wire inductance or resistance, so its base feed
* (lfeed, rfeed, estimated in doc/layout.rst) sits here in series with each secondary's outer end.
lfap sap fap {lfeed}
rfap fap ap {rfeed}
lfan san fan {lfeed}
rfan fan an {rfeed}
lfbp sbp fbp {lfeed}
rfbp fbp bp {rfeed}
lfbn sbn fbn {lfeed}
rfbn fbn bn {rfeed}

* centre-tap bypasses, damped against common-mode ringing
xcact act cact cap_cmim w=20e-6 l=20e-6
xract cact gnd gnd rppd w=4e-6 l=1.2e-6 b=0
xcbct bct cbct cap_cmim w=20e-6 l=20e-6
xrbct cbct gnd gnd rppd w=4e-6 l=1.2e-6 b=0
.ends inbalun4
