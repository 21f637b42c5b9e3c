Bilkora four-way power bench: 60 GHz output with 0 dBm available from 50 ohm

* kit models for hand runs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
.param vlogic=1.2

.include ../netlist/bilkora4_core.spice

.param pin_dbm=0
.param amplitude={0.632456*pwr(10, pin_dbm/20)}
.param frequency=60e9
.param ramp=100p
.param fc_level=0
.param pd_level=0

xcore rfin rfout vcc 0 iref fc pd bilkora4_core

* source and load
bsource source 0 v={amplitude}*sin(2*pi*frequency*time)*min(time/ramp, 1)
rsource source rfin 50
rload rfout 0 50

* supply, and the bench reference proportional to absolute temperature (6 mA at 27 C, 3 mA a bias block)
* vreference reads the reference's current, which active_reference counts from a 1.2 V bias supply.
vcc vcc 0 {vdd}
biref 0 irefsource i={6m/300.15}*(temper+273.15)
vreference irefsource iref 0

* sequencer outputs at their steady levels (fraction of vlogic), through a driver's resistance
vfc fc_drive 0 {fc_level*vlogic}
rfc fc_drive fc 200
vpd pd_drive 0 {pd_level*vlogic}
rpd pd_drive pd 200

* replica of a power-unit ballast, for reading base currents from the ballast drop
irep 0 rep 20u
xrrep rep 0 0 rppd w=2.5e-6 l=0.5e-6 b=0

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vcc) i(vcc) i(vreference) v(rep) v(xcore.a1p) v(xcore.a1n) v(xcore.oa1p) v(xcore.oa1n)
save v(xcore.ea1p) v(xcore.ea1n) i(l.xcore.xbalun.la1p1) i(l.xcore.xbalun.la1p2) v(xcore.xpua1.bp1)
save v(xcore.xpua1.bp2) v(xcore.xpua1.bp3) v(xcore.xpua1.bn1) v(xcore.xpua1.bn2) v(xcore.xpua1.bn3)
save v(xcore.b1p) v(xcore.b1n) v(xcore.ob1p) v(xcore.ob1n) v(xcore.eb1p) v(xcore.eb1n) i(l.xcore.xbalun.lb1p1)
save i(l.xcore.xbalun.lb1p2) v(xcore.xpub1.bp1) v(xcore.xpub1.bp2) v(xcore.xpub1.bp3) v(xcore.xpub1.bn1)
save v(xcore.xpub1.bn2) v(xcore.xpub1.bn3) v(xcore.a2p) v(xcore.a2n) v(xcore.oa2p) v(xcore.oa2n) v(xcore.ea2p)
save v(xcore.ea2n) i(l.xcore.xbalun.la2p1) i(l.xcore.xbalun.la2p2) v(xcore.xpua2.bp1) v(xcore.xpua2.bp2)
save v(xcore.xpua2.bp3) v(xcore.xpua2.bn1) v(xcore.xpua2.bn2) v(xcore.xpua2.bn3) v(xcore.b2p) v(xcore.b2n)
save v(xcore.ob2p) v(xcore.ob2n) v(xcore.eb2p) v(xcore.eb2n) i(l.xcore.xbalun.lb2p1) i(l.xcore.xbalun.lb2p2)
save v(xcore.xpub2.bp1) v(xcore.xpub2.bp2) v(xcore.xpub2.bp3) v(xcore.xpub2.bn1) v(xcore.xpub2.bn2)
save v(xcore.xpub2.bn3) i(l.xcore.xinter1.lp1) i(l.xcore.xinter1.lp2) i(l.xcore.xsplit1.lp1)
save i(l.xcore.xsplit1.lp2) i(l.xcore.xinter2.lp1) i(l.xcore.xinter2.lp2) i(l.xcore.xsplit2.lp1)
save i(l.xcore.xsplit2.lp2)

* undriven operating point
op
wrdata power_op.txt v(rep) i(l.xcore.xbalun.la1p1) i(l.xcore.xbalun.la1p2) i(l.xcore.xbalun.lb1p1) i(l.xcore.xbalun.lb1p2) i(l.xcore.xbalun.la2p1) i(l.xcore.xbalun.la2p2) i(l.xcore.xbalun.lb2p1) i(l.xcore.xbalun.lb2p2) i(l.xcore.xinter1.lp1) i(l.xcore.xinter1.lp2) i(l.xcore.xsplit1.lp1) i(l.xcore.xsplit1.lp2) i(l.xcore.xinter2.lp1) i(l.xcore.xinter2.lp2) i(l.xcore.xsplit2.lp1) i(l.xcore.xsplit2.lp2)

* 8 ns for the electrothermal tail, keeping the last 0.8 ns (two 20-period windows)
tran 0.25p 8n 7.2n 0.25p
wrdata power.txt v(rfout) v(vcc) i(vcc) i(vreference) v(rep) v(xcore.a1p) v(xcore.a1n) v(xcore.oa1p) v(xcore.oa1n) v(xcore.ea1p) v(xcore.ea1n) i(l.xcore.xbalun.la1p1) i(l.xcore.xbalun.la1p2) v(xcore.xpua1.bp1) v(xcore.xpua1.bp2) v(xcore.xpua1.bp3) v(xcore.xpua1.bn1) v(xcore.xpua1.bn2) v(xcore.xpua1.bn3) v(xcore.b1p) v(xcore.b1n) v(xcore.ob1p) v(xcore.ob1n) v(xcore.eb1p) v(xcore.eb1n) i(l.xcore.xbalun.lb1p1) i(l.xcore.xbalun.lb1p2) v(xcore.xpub1.bp1) v(xcore.xpub1.bp2) v(xcore.xpub1.bp3) v(xcore.xpub1.bn1) v(xcore.xpub1.bn2) v(xcore.xpub1.bn3) v(xcore.a2p) v(xcore.a2n) v(xcore.oa2p) v(xcore.oa2n) v(xcore.ea2p) v(xcore.ea2n) i(l.xcore.xbalun.la2p1) i(l.xcore.xbalun.la2p2) v(xcore.xpua2.bp1) v(xcore.xpua2.bp2) v(xcore.xpua2.bp3) v(xcore.xpua2.bn1) v(xcore.xpua2.bn2) v(xcore.xpua2.bn3) v(xcore.b2p) v(xcore.b2n) v(xcore.ob2p) v(xcore.ob2n) v(xcore.eb2p) v(xcore.eb2n) i(l.xcore.xbalun.lb2p1) i(l.xcore.xbalun.lb2p2) v(xcore.xpub2.bp1) v(xcore.xpub2.bp2) v(xcore.xpub2.bp3) v(xcore.xpub2.bn1) v(xcore.xpub2.bn2) v(xcore.xpub2.bn3) i(l.xcore.xinter1.lp1) i(l.xcore.xinter1.lp2) i(l.xcore.xsplit1.lp1) i(l.xcore.xsplit1.lp2) i(l.xcore.xinter2.lp1) i(l.xcore.xinter2.lp2) i(l.xcore.xsplit2.lp1) i(l.xcore.xsplit2.lp2)
.endc

.end
