bilkora4 (four-way) power-unit arms over mismatch
.include ../netlist/bilkora4_core.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vlogic=1.2

* 50 ohm source and load, active steady levels
vsource source 0 dc 0 ac 1
rsource source rfin 50
rload rfout 0 50
vcc vcc 0 dc {vdd}
* bench reference, proportional to absolute temperature, 6 mA at 27 C (3 mA a bias block)
biref 0 iref i={6m/300.15}*(temper+273.15)
vfc fcdrive 0 dc 0
rfc fcdrive fc 1k
vpd pddrive 0 dc 0
rpd pddrive pd 1k
xcore rfin rfout vcc 0 iref fc pd bilkora4_core

.control
ac lin 15 57e9 64e9

* Each arm is its unit's differential collector current in balun4's primary half-windings,
* as in the two-way's bench, because the shared output ties the collector voltages together.
* The voltages are written only for comparison.
let arma1 = i(l.xcore.xbalun.la1p1) - i(l.xcore.xbalun.la1p2)
let armb1 = i(l.xcore.xbalun.lb1p1) - i(l.xcore.xbalun.lb1p2)
let arma2 = i(l.xcore.xbalun.la2p1) - i(l.xcore.xbalun.la2p2)
let armb2 = i(l.xcore.xbalun.lb2p1) - i(l.xcore.xbalun.lb2p2)
wrdata arms.dat arma1 armb1 arma2 armb2
let volta1 = v(xcore.oa1p) - v(xcore.oa1n)
let voltb1 = v(xcore.ob1p) - v(xcore.ob1n)
let volta2 = v(xcore.oa2p) - v(xcore.oa2n)
let voltb2 = v(xcore.ob2p) - v(xcore.ob2n)
wrdata arms_voltage.dat volta1 voltb1 volta2 voltb2
.endc
.end
