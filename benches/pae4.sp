Bilkora four-way PAE bench: power-added efficiency at 60 GHz over input power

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
vcc vcc 0 {vdd}
biref 0 iref i={6m/300.15}*(temper+273.15)

* sequencer outputs at their steady levels (fraction of vlogic), through a driver's resistance
vfc fc_drive 0 {fc_level*vlogic}
rfc fc_drive fc 200
vpd pd_drive 0 {pd_level*vlogic}
rpd pd_drive pd 200

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vcc) i(vcc)

* One transient a level, each written for benches/output_post.py. The runs are
* shorter than the power bench's, so the electrothermal tail leaves about 0.1 dB.
foreach level -10 -4 0 3 6
  alterparam pin_dbm = $level
  reset
  tran 0.25p 4n 3.2n 0.25p
  wrdata pae_{$level}.txt v(rfout) v(vcc) i(vcc)
  destroy all
end
.endc

.end
