Bilkora power bench: 60 GHz output with 0 dBm available from 50 ohm

* kit models for hand runs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
.param vlogic=1.2

.include ../netlist/bilkora_core.spice

.param pin_dbm=0
.param amplitude={0.632456*pwr(10, pin_dbm/20)}
.param frequency=60e9
.param ramp=100p
.param fc_level=0
.param pd_level=0

xcore rfin rfout vcc 0 iref fc pd bilkora_core

* source and load
bsource source 0 v={amplitude}*sin(2*pi*frequency*time)*min(time/ramp, 1)
rsource source rfin 50
rload rfout 0 50

* supply, and the bench reference proportional to absolute temperature (3 mA at 27 C)
* vreference reads the reference's current, which active_reference counts from a 1.2 V bias supply.
vcc vcc 0 {vdd}
biref 0 irefsource i={3m/300.15}*(temper+273.15)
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
save v(rfout) v(vcc) i(vcc) i(vreference) v(rep) v(xcore.ap) v(xcore.an)
save v(xcore.oap) v(xcore.oan) v(xcore.eap) v(xcore.ean) i(l.xcore.xbalun.lap1) i(l.xcore.xbalun.lap2)
save v(xcore.xpua.bp1) v(xcore.xpua.bp2) v(xcore.xpua.bp3) v(xcore.xpua.bn1) v(xcore.xpua.bn2)
save v(xcore.xpua.bn3) v(xcore.bp) v(xcore.bn) v(xcore.obp) v(xcore.obn)
save v(xcore.ebp) v(xcore.ebn) i(l.xcore.xbalun.lbp1) i(l.xcore.xbalun.lbp2) v(xcore.xpub.bp1) v(xcore.xpub.bp2)
save v(xcore.xpub.bp3) v(xcore.xpub.bn1) v(xcore.xpub.bn2) v(xcore.xpub.bn3)
save i(l.xcore.xinter.lp1) i(l.xcore.xinter.lp2) i(l.xcore.xsplit.lp1) i(l.xcore.xsplit.lp2)

* undriven operating point
op
wrdata power_op.txt v(rep) i(l.xcore.xbalun.lap1) i(l.xcore.xbalun.lap2) i(l.xcore.xbalun.lbp1) i(l.xcore.xbalun.lbp2) i(l.xcore.xinter.lp1) i(l.xcore.xinter.lp2) i(l.xcore.xsplit.lp1) i(l.xcore.xsplit.lp2)

* Run 8 ns so the electrothermal tail (5.5 ns) has mostly passed, and keep only the
* last 0.8 ns, which holds the two 20-period windows of benches/output_post.py.
tran 0.25p 8n 7.2n 0.25p
wrdata power.txt v(rfout) v(vcc) i(vcc) i(vreference) v(rep) v(xcore.ap) v(xcore.an) v(xcore.oap) v(xcore.oan) v(xcore.eap) v(xcore.ean) i(l.xcore.xbalun.lap1) i(l.xcore.xbalun.lap2) v(xcore.xpua.bp1) v(xcore.xpua.bp2) v(xcore.xpua.bp3) v(xcore.xpua.bn1) v(xcore.xpua.bn2) v(xcore.xpua.bn3) v(xcore.bp) v(xcore.bn) v(xcore.obp) v(xcore.obn) v(xcore.ebp) v(xcore.ebn) i(l.xcore.xbalun.lbp1) i(l.xcore.xbalun.lbp2) v(xcore.xpub.bp1) v(xcore.xpub.bp2) v(xcore.xpub.bp3) v(xcore.xpub.bn1) v(xcore.xpub.bn2) v(xcore.xpub.bn3) i(l.xcore.xinter.lp1) i(l.xcore.xinter.lp2) i(l.xcore.xsplit.lp1) i(l.xcore.xsplit.lp2)
.endc

.end
