bilkora four-way kicks into chain 1's centre taps, between its power units' bases and between the chains
.include ../netlist/bilkora4_core.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vlogic=1.2

* supplies, 50 ohm terminations, active steady levels
vcc vcc 0 dc {vdd}
* bench reference, proportional to absolute temperature, 6 mA at 27 C
biref 0 iref i={6m/300.15}*(temper+273.15)
rsource rfin 0 50
rload rfout 0 50
vfc fcdrive 0 dc 0
rfc fcdrive fc 1k
vpd pddrive 0 dc 0
rpd pddrive pd 1k
xcore rfin rfout vcc 0 iref fc pd bilkora4_core

* The chains are alike, so chain 1 alone is kicked; a kick into one chain's tap also
* rings any mode that the joined vb and the shared baluns couple into the other.
* 200 uA for 20 ps into each tap of chain 1, 2 ns apart
ikin 0 xcore.ctin1 pulse(0 200u 0.5n 10p 10p 20p 100n)
ikdrv 0 xcore.ctdrv1 pulse(0 200u 2.5n 10p 10p 20p 100n)
ika 0 xcore.cta1 pulse(0 200u 4.5n 10p 10p 20p 100n)
ikb 0 xcore.ctb1 pulse(0 200u 6.5n 10p 10p 20p 100n)

* Base kicks are floating sources, so each pushes into one feed what it pulls from
* another and the bias sees no net charge.
* p against n in units a1 and b1
ikapn xcore.a1n xcore.a1p pulse(0 200u 8.5n 10p 10p 20p 100n)
ikbpn xcore.b1n xcore.b1p pulse(0 200u 10.5n 10p 10p 20p 100n)
* unit a1 against unit b1, differentially, then each pair as one
ikdiffa xcore.a1n xcore.a1p pulse(0 200u 12.5n 10p 10p 20p 100n)
ikdiffb xcore.b1p xcore.b1n pulse(0 200u 12.5n 10p 10p 20p 100n)
ikpairp xcore.b1p xcore.a1p pulse(0 200u 14.5n 10p 10p 20p 100n)
ikpairn xcore.b1n xcore.a1n pulse(0 200u 14.5n 10p 10p 20p 100n)
* chain 1 against chain 2, differentially (odd mode of the chains), then in common mode
ikodd1 xcore.a1n xcore.a1p pulse(0 200u 16.5n 10p 10p 20p 100n)
ikodd2 xcore.a2p xcore.a2n pulse(0 200u 16.5n 10p 10p 20p 100n)
ikcomp xcore.a2p xcore.a1p pulse(0 200u 18.5n 10p 10p 20p 100n)
ikcomn xcore.a2n xcore.a1n pulse(0 200u 18.5n 10p 10p 20p 100n)

.option method=gear reltol=1e-4
.save v(xcore.ctin1) v(xcore.ctdrv1) v(xcore.cta1) v(xcore.ctb1)
.save v(xcore.a1p) v(xcore.a1n) v(xcore.b1p) v(xcore.b1n) v(xcore.a2p) v(xcore.a2n)

.control
tran 1p 20.5n

* Each mode is read as the voltage that its kick drives: the first 0.3 ns after the
* kick against 1.0 to 1.5 ns after it.
let input = v(xcore.ctin1)
let drv = v(xcore.ctdrv1)
let a = v(xcore.cta1)
let b = v(xcore.ctb1)
let a_pn = v(xcore.a1p) - v(xcore.a1n)
let b_pn = v(xcore.b1p) - v(xcore.b1n)
let units_diff = v(xcore.a1p) - v(xcore.a1n) - v(xcore.b1p) + v(xcore.b1n)
let units_pair = v(xcore.a1p) + v(xcore.a1n) - v(xcore.b1p) - v(xcore.b1n)
let chains_odd = v(xcore.a1p) - v(xcore.a1n) - v(xcore.a2p) + v(xcore.a2n)
let chains_common = v(xcore.a1p) + v(xcore.a1n) - v(xcore.a2p) - v(xcore.a2n)

let worst = 0
let kick = 0.5e-9
foreach mode input drv a b a_pn b_pn units_diff units_pair chains_odd chains_common
  let before = kick - 10e-12
  let early = kick + 0.3e-9
  let late = kick + 1e-9
  let stop = kick + 1.5e-9
  meas tran rest find $mode at=$&before
  let swing = abs($mode - rest)
  meas tran first max swing from=$&kick to=$&early
  meas tran ring max swing from=$&late to=$&stop
  let decay = ring/first
  echo "decay_$mode = $&decay"
  if decay > worst
    let worst = decay
  end
  let kick = kick + 2e-9
end
echo "kick_decay = $&worst"
.endc
.end
