* interstage: pre-driver collectors to driver bases, double tuned
* Windings, coupling and tuning were fitted at all five corners together with the other
* networks (doc/margin.rst); the small secondary steps the pre-driver's collector load down
* to the driver's bases.
.subckt interstage inp inn vcc outp outn ct gnd lp=168.7p ls=29.70p k=0.850 cp=23.55f cs=13.12f
+ lcol=0.8p rcol=0.009 lfeed=19.5p rfeed=0.42

* winding halves: mutual of the halves and the cross coupling that gives k overall
.param khalf = 0.4
.param kcross = {k*(1+khalf)/2}
.param w0 = {2*3.14159265*60e9}
.param lph = {lp/(2*(1+khalf))}
.param lsh = {ls/(2*(1+khalf))}

* primary, centre tap on vcc; each half with the coil's skin ladder
lp1 wp p1a {lph*47/48}
rp1 p1a p1b {w0*lph/48}
rp1s p1b vcc {w0*lph/14.4}
lp1s p1b vcc {w0*lph/(14.4*2*3.14159265*20e9)}
lp2 vcc p2a {lph*47/48}
rp2 p2a p2b {w0*lph/48}
rp2s p2b wn {w0*lph/14.4}
lp2s p2b wn {w0*lph/(14.4*2*3.14159265*20e9)}

* secondary, centre tap to the bias
ls1 sp s1a {lsh*47/48}
rs1 s1a s1b {w0*lsh/48}
rs1s s1b ct {w0*lsh/14.4}
ls1s s1b ct {w0*lsh/(14.4*2*3.14159265*20e9)}
ls2 ct s2a {lsh*47/48}
rs2 s2a s2b {w0*lsh/48}
rs2s s2b sn {w0*lsh/14.4}
ls2s s2b sn {w0*lsh/(14.4*2*3.14159265*20e9)}

kp lp1 lp2 {khalf}
ks ls1 ls2 {khalf}
k11 lp1 ls1 {kcross}
k12 lp1 ls2 {kcross}
k21 lp2 ls1 {kcross}
k22 lp2 ls2 {kcross}

* tuning
xcp wp wn cap_cmim w={sqrt(cp/1.5e-3)} l={sqrt(cp/1.5e-3)}
xcs sp sn cap_cmim w={sqrt(cs/1.5e-3)} l={sqrt(cs/1.5e-3)}

* drawn wiring
* The extractions hold no wire inductance or resistance, so the pre-driver's collector riser
* (lcol, rcol) and the driver's base feed (lfeed, rfeed), estimated in doc/layout.rst, sit here.
lcp inp cp1 {lcol}
rcp cp1 wp {rcol}
lcn inn cn1 {lcol}
rcn cn1 wn {rcol}
lfp sp fp {lfeed}
rfp fp outp {rfeed}
lfn sn fn {lfeed}
rfn fn outn {rfeed}

* centre-tap bypasses, damped against common-mode ringing
xcvp vcc cvp cap_cmim w=20e-6 l=20e-6
xrvp cvp gnd gnd rppd w=4e-6 l=1.2e-6 b=0
xcct ct cct cap_cmim w=20e-6 l=20e-6
xrct cct gnd gnd rppd w=4e-6 l=1.2e-6 b=0
.ends interstage
