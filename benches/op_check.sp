Bilkora operating point against a settled power-up transient, undriven

* kit models for hand runs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
.param vlogic=1.2

.include ../netlist/bilkora_core.spice

xcore rfin rfout vcc 0 iref fc pd bilkora_core
rsource rfin 0 50
rload rfout 0 50

* The operating point takes the dc values. In the transient the supply and the reference
* ramp up in 1 ns, so it starts from zero and never uses the operating point.
vcc vcc 0 dc {vdd} pwl(0 0 1n {vdd})
vramp ramp 0 dc 1 pwl(0 0 1n 1)
biref 0 iref i={3m/300.15}*(temper+273.15)*v(ramp)
vfc fc 0 0
vpd pd 0 0

.option method=gear reltol=1e-4

.control
save i(l.xcore.xinter.lp1) i(l.xcore.xinter.lp2) i(l.xcore.xsplit.lp1) i(l.xcore.xsplit.lp2)
save i(l.xcore.xbalun.lap1) i(l.xcore.xbalun.lap2) i(l.xcore.xbalun.lbp1) i(l.xcore.xbalun.lbp2)

* operating point, as every bench finds it
op
let op_pre_p = i(l.xcore.xinter.lp1)
let op_pre_n = i(l.xcore.xinter.lp2)
let op_drv_p = i(l.xcore.xsplit.lp1)
let op_drv_n = i(l.xcore.xsplit.lp2)
let op_pua_p = i(l.xcore.xbalun.lap1)
let op_pua_n = i(l.xcore.xbalun.lap2)
let op_pub_p = i(l.xcore.xbalun.lbp1)
let op_pub_n = i(l.xcore.xbalun.lbp2)

* Power-up from zero. The currents are still 0.5% low at 40 ns, so the run is 80 ns long.
tran 10p 80n 0 20p uic
foreach stage pre_p pre_n drv_p drv_n pua_p pua_n pub_p pub_n
  let tr_$stage = 0
end

* the op's vectors stay in its own plot, op1
meas tran tr_pre_p avg i(l.xcore.xinter.lp1) from=78n to=80n
meas tran tr_pre_n avg i(l.xcore.xinter.lp2) from=78n to=80n
meas tran tr_drv_p avg i(l.xcore.xsplit.lp1) from=78n to=80n
meas tran tr_drv_n avg i(l.xcore.xsplit.lp2) from=78n to=80n
meas tran tr_pua_p avg i(l.xcore.xbalun.lap1) from=78n to=80n
meas tran tr_pua_n avg i(l.xcore.xbalun.lap2) from=78n to=80n
meas tran tr_pub_p avg i(l.xcore.xbalun.lbp1) from=78n to=80n
meas tran tr_pub_n avg i(l.xcore.xbalun.lbp2) from=78n to=80n
let worst = 0
foreach stage pre_p pre_n drv_p drv_n pua_p pua_n pub_p pub_n
  let opv = 1000*abs(op1.op_$stage)
  let trv = 1000*abs(tr_$stage)
  if trv = 0
    echo error: the transient's current of $stage was not measured
    quit 1
  end
  let gap = 100*(opv - trv)/trv
  echo "op_ma_$stage = $&opv"
  echo "tran_ma_$stage = $&trv"
  if abs(gap) > abs(worst)
    let worst = gap
  end
end
let worst = abs(worst)
echo "op_gap_pct = $&worst"
.endc

.end
