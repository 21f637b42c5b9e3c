bilkora bias block alone: enable-to-vb settling with the amplifier's load on vb
.include ../netlist/bilkora_core.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vlogic=1.2

vcc vcc 0 dc {vdd}

* reference on from the start, 3 mA at 27 C proportional to absolute temperature
biref 0 iref i={3m/300.15}*(temper+273.15)

* from sleep, pd falls and fc rises at 1 ns, and fc falls 12 ns later
vpd pddrive 0 pwl(0 {vlogic} 0.975n {vlogic} 1.025n 0)
rpd pddrive pd 1k
vfc fcdrive 0 pwl(0 0 0.975n 0 1.025n {vlogic} 12.975n {vlogic} 13.025n 0)
rfc fcdrive fc 1k

* the whole core loads vb: four centre-tap feeds and every stage's base current
xcore rfin rfout vcc 0 iref fc pd bilkora_core
rsource rfin 0 50
rload rfout 0 50

.option method=gear reltol=1e-4
.csparam half = {vlogic/2}
.save v(pd) v(fc) v(xcore.vb)

.control
tran 10p 70n 0 20p

* A failed meas keeps its old value, so every point starts at -1 and is checked.
let edge = -1
let vbend = -1
let vbin = -1
meas tran edge when v(pd)=$&half fall=1
meas tran vbend find v(xcore.vb) at=70n
let deviation = abs(v(xcore.vb) - vbend)
meas tran vbin when deviation=2e-3 cross=last
if (edge > 0) and (vbend > 0) and (vbin > edge)
  let settle_ns = (vbin - edge)*1e9
  let vb_v = vbend
  print settle_ns
  print vb_v
else
  echo "settle_ns = failed, a measure found no point"
end
.endc
.end
