Bilkora VSWR bench: 60 GHz drive of 0 dBm available from 50 ohm into a 3:1 load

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

* load of |gamma| = 0.5 at phase degrees of gamma; a negative phase is the matched 50 ohm
.param phase=90
.param gamma={phase < 0 ? 0 : 0.5}
.param angle={phase*3.14159265/180}
.param omega={2*3.14159265*frequency}
.param resistance={50*(1 - gamma*gamma)/(1 - 2*gamma*cos(angle) + gamma*gamma)}
.param reactance={100*gamma*sin(angle)/(1 - 2*gamma*cos(angle) + gamma*gamma)}

xcore rfin rfout vcc 0 iref fc pd bilkora_core

* source and load
* The load is R in series with an L above the real axis or a C below it. The element that
* the phase does not need stays in as 1 fH or 2.65 nF, each at most 1 mohm at 60 GHz.
bsource source 0 v={amplitude}*sin(2*pi*frequency*time)*min(time/ramp, 1)
rsource source rfin 50
lload rfout load_l {max(reactance, 0)/omega + 1f}
cload load_l load_c {1/(omega*max(-reactance, 1m))}
rload load_c 0 {resistance}

* supply, and the bench reference proportional to absolute temperature (3 mA at 27 C)
vcc vcc 0 {vdd}
biref 0 iref i={3m/300.15}*(temper+273.15)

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
save v(rfout) i(lload) v(vcc) i(vcc) v(rep) v(xcore.vb) v(xcore.ap) v(xcore.an) v(xcore.bp) v(xcore.bn)
save v(xcore.oap) v(xcore.oan) v(xcore.obp) v(xcore.obn) v(xcore.eap) v(xcore.ean) v(xcore.ebp) v(xcore.ebn)
save i(l.xcore.xbalun.lap1) i(l.xcore.xbalun.lap2) i(l.xcore.xbalun.lbp1) i(l.xcore.xbalun.lbp2)
save v(xcore.xpua.bp1) v(xcore.xpua.bp2) v(xcore.xpua.bp3) v(xcore.xpua.bn1) v(xcore.xpua.bn2) v(xcore.xpua.bn3)
save v(xcore.xpub.bp1) v(xcore.xpub.bp2) v(xcore.xpub.bp3) v(xcore.xpub.bn1) v(xcore.xpub.bn2) v(xcore.xpub.bn3)
save @q.xcore.xpua.xqp1.qnpn13g2[ic] @q.xcore.xpua.xqp2.qnpn13g2[ic] @q.xcore.xpua.xqp3.qnpn13g2[ic]
save @q.xcore.xpua.xqn1.qnpn13g2[ic] @q.xcore.xpua.xqn2.qnpn13g2[ic] @q.xcore.xpua.xqn3.qnpn13g2[ic]
save @q.xcore.xpub.xqp1.qnpn13g2[ic] @q.xcore.xpub.xqp2.qnpn13g2[ic] @q.xcore.xpub.xqp3.qnpn13g2[ic]
save @q.xcore.xpub.xqn1.qnpn13g2[ic] @q.xcore.xpub.xqn2.qnpn13g2[ic] @q.xcore.xpub.xqn3.qnpn13g2[ic]

* undriven operating point, and the load's elements for the sweep's table
op
print @rload[resistance] @lload[inductance] @cload[capacitance]
wrdata rugged_op.txt v(rep) v(xcore.vb) v(xcore.xpua.bp1) v(xcore.xpua.bp2) v(xcore.xpua.bp3) v(xcore.xpua.bn1) v(xcore.xpua.bn2) v(xcore.xpua.bn3) v(xcore.xpub.bp1) v(xcore.xpub.bp2) v(xcore.xpub.bp3) v(xcore.xpub.bn1) v(xcore.xpub.bn2) v(xcore.xpub.bn3)

* The settling windows of benches/rugged_post.py must lie at least one thermal time
* constant (5.5 ns) apart, so the run goes to 14.5 ns. Only 8.2 to 8.65 ns (early) and
* the last 0.35 ns (late) are written.
tran 0.25p 14.5n 8.2n 0.25p

* indices of the written spans
let early_last = floor(mean(time le 8.65e-9)*length(time) + 0.5) - 1
let late_first = floor(length(time) - mean(time ge 14.15e-9)*length(time) + 0.5)
let last = length(time) - 1
set run = $curplot

* early window: output, vb and the base currents
setplot new
let time = {$run}.time[0,{$run}.early_last]
setscale time
foreach name v(rfout) i(lload) v(xcore.vb) v(xcore.ap) v(xcore.an) v(xcore.bp) v(xcore.bn) v(xcore.xpua.bp1) v(xcore.xpua.bp2) v(xcore.xpua.bp3) v(xcore.xpua.bn1) v(xcore.xpua.bn2) v(xcore.xpua.bn3) v(xcore.xpub.bp1) v(xcore.xpub.bp2) v(xcore.xpub.bp3) v(xcore.xpub.bn1) v(xcore.xpub.bn2) v(xcore.xpub.bn3)
  let {$name} = {$run}.{$name}[0,{$run}.early_last]
end
wrdata rugged_early.txt v(rfout) i(lload) v(xcore.vb) v(xcore.ap) v(xcore.an) v(xcore.bp) v(xcore.bn) v(xcore.xpua.bp1) v(xcore.xpua.bp2) v(xcore.xpua.bp3) v(xcore.xpua.bn1) v(xcore.xpua.bn2) v(xcore.xpua.bn3) v(xcore.xpub.bp1) v(xcore.xpub.bp2) v(xcore.xpub.bp3) v(xcore.xpub.bn1) v(xcore.xpub.bn2) v(xcore.xpub.bn3)

* late window: every figure
setplot new
let time = {$run}.time[{$run}.late_first,{$run}.last]
setscale time
foreach name v(rfout) i(lload) v(vcc) i(vcc) v(xcore.vb) v(xcore.ap) v(xcore.an) v(xcore.bp) v(xcore.bn) v(xcore.oap) v(xcore.oan) v(xcore.obp) v(xcore.obn) v(xcore.eap) v(xcore.ean) v(xcore.ebp) v(xcore.ebn) i(l.xcore.xbalun.lap1) i(l.xcore.xbalun.lap2) i(l.xcore.xbalun.lbp1) i(l.xcore.xbalun.lbp2) v(xcore.xpua.bp1) v(xcore.xpua.bp2) v(xcore.xpua.bp3) v(xcore.xpua.bn1) v(xcore.xpua.bn2) v(xcore.xpua.bn3) v(xcore.xpub.bp1) v(xcore.xpub.bp2) v(xcore.xpub.bp3) v(xcore.xpub.bn1) v(xcore.xpub.bn2) v(xcore.xpub.bn3)
  let {$name} = {$run}.{$name}[{$run}.late_first,{$run}.last]
end
foreach device xpua.xqp1 xpua.xqp2 xpua.xqp3 xpua.xqn1 xpua.xqn2 xpua.xqn3 xpub.xqp1 xpub.xqp2 xpub.xqp3 xpub.xqn1 xpub.xqn2 xpub.xqn3
  let ic(xcore.{$device}) = {$run}.@q.xcore.{$device}.qnpn13g2[ic][{$run}.late_first,{$run}.last]
end
wrdata rugged.txt v(rfout) i(lload) v(vcc) i(vcc) v(xcore.vb) v(xcore.ap) v(xcore.an) v(xcore.bp) v(xcore.bn) v(xcore.oap) v(xcore.oan) v(xcore.obp) v(xcore.obn) v(xcore.eap) v(xcore.ean) v(xcore.ebp) v(xcore.ebn) i(l.xcore.xbalun.lap1) i(l.xcore.xbalun.lap2) i(l.xcore.xbalun.lbp1) i(l.xcore.xbalun.lbp2) v(xcore.xpua.bp1) v(xcore.xpua.bp2) v(xcore.xpua.bp3) v(xcore.xpua.bn1) v(xcore.xpua.bn2) v(xcore.xpua.bn3) v(xcore.xpub.bp1) v(xcore.xpub.bp2) v(xcore.xpub.bp3) v(xcore.xpub.bn1) v(xcore.xpub.bn2) v(xcore.xpub.bn3) ic(xcore.xpua.xqp1) ic(xcore.xpua.xqp2) ic(xcore.xpua.xqp3) ic(xcore.xpua.xqn1) ic(xcore.xpua.xqn2) ic(xcore.xpua.xqn3) ic(xcore.xpub.xqp1) ic(xcore.xpub.xqp2) ic(xcore.xpub.xqp3) ic(xcore.xpub.xqn1) ic(xcore.xpub.xqn2) ic(xcore.xpub.xqn3)

* CPU time of the run, for the sweep's table
rusage time
.endc

.end
