* inbalun: 50 ohm single-ended input to the pre-driver bases
* Windings, coupling and tuning were fitted at all five corners together with the other
* networks (doc/margin.rst); the pre-driver's shunt resistor sets most of the input's real part,
* so the match no longer follows fT, and the loose k of 0.73 widens it.
.subckt inbalun rfin inp inn ct gnd lp=99.45p ls=242.4p k=0.727 cp=42.83f cs=19.85f
+ lfeed=7.1p rfeed=0.67

* secondary halves and the cross coupling that gives k overall
.param khalf = 0.4
.param kcross = {k*sqrt((1+khalf)/2)}
.param w0 = {2*3.14159265*60e9}
.param lsh = {ls/(2*(1+khalf))}

* primary, grounded at one end so rfin sits at 0 V DC
lp rfin pa {lp*47/48}
rp pa pb {w0*lp/48}
rps pb gnd {w0*lp/14.4}
lps pb gnd {w0*lp/(14.4*2*3.14159265*20e9)}

* secondary, centre tap to the bias
ls1 sp s1a {lsh*47/48}
rs1 s1a s1b {w0*lsh/48}
rs1s s1b ct {w0*lsh/14.4}
ls1s s1b ct {w0*lsh/(14.4*2*3.14159265*20e9)}
ls2 ct s2a {lsh*47/48}
rs2 s2a s2b {w0*lsh/48}
rs2s s2b sn {w0*lsh/14.4}
ls2s s2b sn {w0*lsh/(14.4*2*3.14159265*20e9)}

ks ls1 ls2 {khalf}
k1 lp ls1 {kcross}
k2 lp ls2 {kcross}

* tuning
xcp rfin gnd cap_cmim w={sqrt(cp/1.5e-3)} l={sqrt(cp/1.5e-3)}
xcs sp sn cap_cmim w={sqrt(cs/1.5e-3)} l={sqrt(cs/1.5e-3)}

* base feeds
* The pre-driver's extraction holds no wire inductance or resistance, so its base feed
* (lfeed, rfeed, estimated in doc/layout.rst) sits here in series with each secondary's outer end.
lfp sp fp {lfeed}
rfp fp inp {rfeed}
lfn sn fn {lfeed}
rfn fn inn {rfeed}

* centre-tap bypass, damped against common-mode ringing
xcct ct cct cap_cmim w=20e-6 l=20e-6
xrct cct gnd gnd rppd w=4e-6 l=1.2e-6 b=0
.ends inbalun
