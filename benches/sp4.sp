bilkora4 (four-way) small-signal S-parameters, 1 to 120 GHz
.include ../netlist/bilkora4_core.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vlogic=1.2

* ports and supplies
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50
vcc vcc 0 dc {vdd}
* bench reference, proportional to absolute temperature, 6 mA at 27 C (twice the two-way's, one 3 mA a bias block)
biref 0 iref i={6m/300.15}*(temper+273.15)

* sequencer's steady levels while active
vfc fcdrive 0 dc 0
rfc fcdrive fc 1k
vpd pddrive 0 dc 0
rpd pddrive pd 1k

xcore rfin rfout vcc 0 iref fc pd bilkora4_core

.control
sp lin 120 1e9 120e9
let gain = db(s_2_1)
let det = s_1_1*s_2_2 - s_1_2*s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(det)^2)/(2*mag(s_1_2*s_2_1))
let dmag = mag(det)
let rl = -db(s_1_1)
meas sp gain_db find gain at=60e9
meas sp band_min min gain from=57e9 to=64e9
meas sp peak max gain from=1e9 to=120e9
meas sp k_min min rollett from=1e9 to=120e9
meas sp delta_max max dmag from=1e9 to=120e9
meas sp rl_min_db min rl from=57e9 to=64e9
let droop = peak - band_min
echo "droop_db = $&droop"
.endc
.end
