bilkora four-way RF-supply current in sleep, bench reference off
.include ../netlist/bilkora4_core.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vlogic=1.2

* supplies
vcc vcc 0 dc {vdd}

* sequencer's sleep levels, through the output resistance of its cells
vfc fcdrive 0 dc 0
rfc fcdrive fc 2k
vpd pddrive 0 dc {vlogic}
rpd pddrive pd 2k
cwfc fc 0 10f
cwpd pd 0 10f

* bench reference, off
iref 0 iref dc 0
riref iref 0 1meg
ciref iref 0 50f

* core, RF ports terminated
xcore rfin rfout vcc 0 iref fc pd bilkora4_core
rsource rfin 0 50
rload rfout 0 50

* The current is averaged over the second microsecond of a transient, because
* an operating point that fails to converge is silently replaced by a
* transient one and would leave no trace of it.
.option method=gear reltol=1e-4
.save i(vcc)
.tran 1n 2u
.meas tran ivcc avg i(vcc) from=1u to=2u
.meas tran irf_ua param='-ivcc*1e6'
.end
