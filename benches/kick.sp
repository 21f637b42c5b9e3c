bilkora common-mode kick into each centre tap
.include ../netlist/bilkora_core.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vlogic=1.2

* supplies, 50 ohm terminations, active steady levels
vcc vcc 0 dc {vdd}
* bench reference, proportional to absolute temperature, 2 mA at 27 C
biref 0 iref i={2m/300.15}*(temper+273.15)
rsource rfin 0 50
rload rfout 0 50
vfc fcdrive 0 dc 0
rfc fcdrive fc 1k
vpd pddrive 0 dc 0
rpd pddrive pd 1k
xcore rfin rfout vcc 0 iref fc pd bilkora_core

* 200 uA for 20 ps into each tap in turn, 2 ns apart
ikin 0 xcore.ctin pulse(0 200u 0.5n 10p 10p 20p 100n)
ikdrv 0 xcore.ctdrv pulse(0 200u 2.5n 10p 10p 20p 100n)
ika 0 xcore.cta pulse(0 200u 4.5n 10p 10p 20p 100n)
ikb 0 xcore.ctb pulse(0 200u 6.5n 10p 10p 20p 100n)

.option method=gear reltol=1e-4
.save v(xcore.ctin) v(xcore.ctdrv) v(xcore.cta) v(xcore.ctb)

.control
tran 1p 8.5n

* first 0.3 ns against 1.0 to 1.5 ns after each kick
meas tran in0 find v(xcore.ctin) at=0.49n
let din = abs(v(xcore.ctin) - in0)
meas tran in1 max din from=0.5n to=0.8n
meas tran in2 max din from=1.5n to=2.0n
meas tran drv0 find v(xcore.ctdrv) at=2.49n
let ddrv = abs(v(xcore.ctdrv) - drv0)
meas tran drv1 max ddrv from=2.5n to=2.8n
meas tran drv2 max ddrv from=3.5n to=4.0n
meas tran a0 find v(xcore.cta) at=4.49n
let da = abs(v(xcore.cta) - a0)
meas tran a1 max da from=4.5n to=4.8n
meas tran a2 max da from=5.5n to=6.0n
meas tran b0 find v(xcore.ctb) at=6.49n
let db = abs(v(xcore.ctb) - b0)
meas tran b1 max db from=6.5n to=6.8n
meas tran b2 max db from=7.5n to=8.0n

let worst = in2/in1
if drv2/drv1 > worst
  let worst = drv2/drv1
end
if a2/a1 > worst
  let worst = a2/a1
end
if b2/b1 > worst
  let worst = b2/b1
end
echo "kick_decay = $&worst"
.endc
.end
