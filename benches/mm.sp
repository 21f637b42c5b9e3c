bilkora power-unit arms over mismatch
.include ../netlist/bilkora_core.spice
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
* bench reference, proportional to absolute temperature, 3 mA at 27 C
biref 0 iref i={3m/300.15}*(temper+273.15)
vfc fcdrive 0 dc 0
rfc fcdrive fc 1k
vpd pddrive 0 dc 0
rpd pddrive pd 1k
xcore rfin rfout vcc 0 iref fc pd bilkora_core

.control
ac lin 15 57e9 64e9

* Each arm is its unit's differential collector current, read in the balun's primary
* half-windings (each runs from vcc into its collector). The collector voltages are
* tied to each other through the shared secondary load and understate the imbalance,
* so they are written only for comparison.
let arma = i(l.xcore.xbalun.lap1) - i(l.xcore.xbalun.lap2)
let armb = i(l.xcore.xbalun.lbp1) - i(l.xcore.xbalun.lbp2)
wrdata arms.dat arma armb
let volta = v(xcore.oap) - v(xcore.oan)
let voltb = v(xcore.obp) - v(xcore.obn)
wrdata arms_voltage.dat volta voltb
.endc
.end
