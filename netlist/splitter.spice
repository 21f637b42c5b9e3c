* splitter: driver collectors to the two power units' bases
* Windings, coupling and tuning were refitted at all five corners with the power unit extracted
* and its base feeds in series (doc/margin.rst). The two secondaries step the driver's load down
* to the power units' inputs.
.subckt splitter inp inn vcc ap an act bp bn bct gnd lp=228.5p ls=35.95p k=0.780 kab=0.3 cp=11.24f cs=9.092f
+ lfeed=23.2p rfeed=0.249 lcol=0.46p rcol=0.017

* winding halves; each secondary couples to the primary by k overall
.param khalf = 0.4
.param kcross = {k*(1+khalf)/2}
.param kab4 = {kab*(1+khalf)/2}
.param w0 = {2*3.14159265*60e9}
.param lph = {lp/(2*(1+khalf))}
.param lsh = {ls/(2*(1+khalf))}

* primary, centre tap on vcc
lp1 wp p1a {lph*47/48}
rp1 p1a p1b {w0*lph/48}
rp1s p1b vcc {w0*lph/14.4}
lp1s p1b vcc {w0*lph/(14.4*2*3.14159265*20e9)}
lp2 vcc p2a {lph*47/48}
rp2 p2a p2b {w0*lph/48}
rp2s p2b wn {w0*lph/14.4}
lp2s p2b wn {w0*lph/(14.4*2*3.14159265*20e9)}

* secondary a, centre tap to the bias
la1 sap a1a {lsh*47/48}
ra1 a1a a1b {w0*lsh/48}
ra1s a1b act {w0*lsh/14.4}
la1s a1b act {w0*lsh/(14.4*2*3.14159265*20e9)}
la2 act a2a {lsh*47/48}
ra2 a2a a2b {w0*lsh/48}
ra2s a2b san {w0*lsh/14.4}
la2s a2b san {w0*lsh/(14.4*2*3.14159265*20e9)}

* secondary b, centre tap to the bias
lb1 sbp b1a {lsh*47/48}
rb1 b1a b1b {w0*lsh/48}
rb1s b1b bct {w0*lsh/14.4}
lb1s b1b bct {w0*lsh/(14.4*2*3.14159265*20e9)}
lb2 bct b2a {lsh*47/48}
rb2 b2a b2b {w0*lsh/48}
rb2s b2b sbn {w0*lsh/14.4}
lb2s b2b sbn {w0*lsh/(14.4*2*3.14159265*20e9)}

kp lp1 lp2 {khalf}
kaa la1 la2 {khalf}
kbb lb1 lb2 {khalf}
kpa11 lp1 la1 {kcross}
kpa12 lp1 la2 {kcross}
kpa21 lp2 la1 {kcross}
kpa22 lp2 la2 {kcross}
kpb11 lp1 lb1 {kcross}
kpb12 lp1 lb2 {kcross}
kpb21 lp2 lb1 {kcross}
kpb22 lp2 lb2 {kcross}
kab11 la1 lb1 {kab4}
kab12 la1 lb2 {kab4}
kab21 la2 lb1 {kab4}
kab22 la2 lb2 {kab4}

* tuning
xcp wp wn cap_cmim w={sqrt(cp/1.5e-3)} l={sqrt(cp/1.5e-3)}
xcsa sap san cap_cmim w={sqrt(cs/1.5e-3)} l={sqrt(cs/1.5e-3)}
xcsb sbp sbn cap_cmim w={sqrt(cs/1.5e-3)} l={sqrt(cs/1.5e-3)}

* driver collector band (lcol, rcol, estimated in doc/layout.rst)
lcp inp cp1 {lcol}
rcp cp1 wp {rcol}
lcn inn cn1 {lcol}
rcn cn1 wn {rcol}

* base feeds
* The power unit's extraction holds no wire inductance or resistance, so its port strip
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
xcvp vcc cvp cap_cmim w=20e-6 l=20e-6
xrvp cvp gnd gnd rppd w=4e-6 l=1.2e-6 b=0
xcca act cca cap_cmim w=20e-6 l=20e-6
xrca cca gnd gnd rppd w=4e-6 l=1.2e-6 b=0
xccb bct ccb cap_cmim w=20e-6 l=20e-6
xrcb ccb gnd gnd rppd w=4e-6 l=1.2e-6 b=0
.ends splitter
