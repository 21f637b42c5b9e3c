bilkora kicks into each centre tap and between the power units' bases
.include ../netlist/bilkora_core.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vlogic=1.2

* supplies, 50 ohm terminations, active steady levels
vcc vcc 0 dc {vdd}
* bench reference, proportional to absolute temperature, 3 mA at 27 C
biref 0 iref i={3m/300.15}*(temper+273.15)
rsource rfin 0 50
rload rfout 0 50
vfc fcdrive 0 dc 0
rfc fcdrive fc 1k
vpd pddrive 0 dc 0
rpd pddrive pd 1k
xcore rfin rfout vcc 0 iref fc pd bilkora_core

* 200 uA for 20 ps into each tap, then between the base feeds, 2 ns apart
ikin 0 xcore.ctin pulse(0 200u 0.5n 10p 10p 20p 100n)
ikdrv 0 xcore.ctdrv pulse(0 200u 2.5n 10p 10p 20p 100n)
ika 0 xcore.cta pulse(0 200u 4.5n 10p 10p 20p 100n)
ikb 0 xcore.ctb pulse(0 200u 6.5n 10p 10p 20p 100n)

* Base kicks are floating sources, so each pushes into one feed what it pulls from
* another and the bias sees no net charge.
* p against n in unit a, then in unit b
ikapn xcore.an xcore.ap pulse(0 200u 8.5n 10p 10p 20p 100n)
ikbpn xcore.bn xcore.bp pulse(0 200u 10.5n 10p 10p 20p 100n)
* unit a against unit b, differentially (ap and bn against an and bp)
ikdiffa xcore.an xcore.ap pulse(0 200u 12.5n 10p 10p 20p 100n)
ikdiffb xcore.bp xcore.bn pulse(0 200u 12.5n 10p 10p 20p 100n)
* unit a against unit b, each pair as one (ap and an against bp and bn)
ikpairp xcore.bp xcore.ap pulse(0 200u 14.5n 10p 10p 20p 100n)
ikpairn xcore.bn xcore.an pulse(0 200u 14.5n 10p 10p 20p 100n)

.option method=gear reltol=1e-4
.save v(xcore.ctin) v(xcore.ctdrv) v(xcore.cta) v(xcore.ctb)
.save v(xcore.ap) v(xcore.an) v(xcore.bp) v(xcore.bn)

.control
tran 1p 16.5n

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

* base modes, read as the voltage that each kick drives
let apn = v(xcore.ap) - v(xcore.an)
meas tran apn0 find apn at=8.49n
let dapn = abs(apn - apn0)
meas tran apn1 max dapn from=8.5n to=8.8n
meas tran apn2 max dapn from=9.5n to=10.0n
let bpn = v(xcore.bp) - v(xcore.bn)
meas tran bpn0 find bpn at=10.49n
let dbpn = abs(bpn - bpn0)
meas tran bpn1 max dbpn from=10.5n to=10.8n
meas tran bpn2 max dbpn from=11.5n to=12.0n
let udiff = v(xcore.ap) - v(xcore.an) - v(xcore.bp) + v(xcore.bn)
meas tran diff0 find udiff at=12.49n
let dudiff = abs(udiff - diff0)
meas tran diff1 max dudiff from=12.5n to=12.8n
meas tran diff2 max dudiff from=13.5n to=14.0n
let upair = v(xcore.ap) + v(xcore.an) - v(xcore.bp) - v(xcore.bn)
meas tran pair0 find upair at=14.49n
let dupair = abs(upair - pair0)
meas tran pair1 max dupair from=14.5n to=14.8n
meas tran pair2 max dupair from=15.5n to=16.0n

let decay_in = in2/in1
let decay_drv = drv2/drv1
let decay_a = a2/a1
let decay_b = b2/b1
let decay_a_pn = apn2/apn1
let decay_b_pn = bpn2/bpn1
let decay_units_diff = diff2/diff1
let decay_units_pair = pair2/pair1
let worst = decay_in
if decay_drv > worst
  let worst = decay_drv
end
if decay_a > worst
  let worst = decay_a
end
if decay_b > worst
  let worst = decay_b
end
if decay_a_pn > worst
  let worst = decay_a_pn
end
if decay_b_pn > worst
  let worst = decay_b_pn
end
if decay_units_diff > worst
  let worst = decay_units_diff
end
if decay_units_pair > worst
  let worst = decay_units_pair
end
echo "decay_in = $&decay_in"
echo "decay_drv = $&decay_drv"
echo "decay_a = $&decay_a"
echo "decay_b = $&decay_b"
echo "decay_a_pn = $&decay_a_pn"
echo "decay_b_pn = $&decay_b_pn"
echo "decay_units_diff = $&decay_units_diff"
echo "decay_units_pair = $&decay_units_pair"
echo "kick_decay = $&worst"
.endc
.end
