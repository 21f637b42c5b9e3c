bilkora power unit alone: 60 GHz power gain from 25 ohm differential into its share of the balun
.include ../netlist/coil.spice
.include ../netlist/bias.spice
.include ../netlist/pu.spice
.include ../netlist/balun.spice
.include ../netlist/emitter.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vlogic=1.2

vcc vcc 0 dc {vdd}

* bias as in the amplifier, from a 3 mA reference at 27 C proportional to absolute temperature
biref 0 vb i={3m/300.15}*(temper+273.15)
vfc fcdrive 0 dc 0
rfc fcdrive fc 1k
vpd pddrive 0 dc 0
rpd pddrive pd 1k
xbias vb fc pd vcc 0 bias
xfeed vb ct 0 rsil w=6e-6 l=3e-6 b=0

* 1 V differential drive behind 25 ohm, biased through the centre tap
* The chokes and blocking capacitors are ideal, so only the source's 25 ohm is seen at 60 GHz.
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp sp1 12.5
rsn sn sn1 12.5
cbp sp1 inp 100p
cbn sn1 inn 100p
lchp ct inp 1u
lchn ct inn 1u

xdut inp inn outp outn emp emn pd 0 pu

* emitter returns, the same block as in bilkora_core
xep emp 0 emitter
xen emn 0 emitter

* the balun on its 50 ohm load
* The second primary draws copies of this unit's collector currents, so the secondary
* carries both units' share as in the amplifier.
vcolp ap outp dc 0
vcoln an outn dc 0
fcopyp bp 0 vcolp 1
fcopyn bn 0 vcoln 1
xbalun ap an bp bn vcc rfout 0 balun
rout rfout 0 50

.control
op
let icp_ma = 1000*i(vcolp)
let icn_ma = 1000*i(vcoln)
print icp_ma icn_ma
ac lin 3 59e9 61e9

* operating power gain, the power into the balun over the power into the bases, so the
* source's mismatch is left out
let iinp = -i(vsp)
let iinn = -i(vsn)
let ioutp = -i(vcolp)
let ioutn = -i(vcoln)
let pin = 0.5*(real(v(inp))*real(iinp) + imag(v(inp))*imag(iinp) + real(v(inn))*real(iinn) + imag(v(inn))*imag(iinn))
let pout = 0.5*(real(v(outp))*real(ioutp) + imag(v(outp))*imag(ioutp) + real(v(outn))*real(ioutn) + imag(v(outn))*imag(ioutn))
let gain = 10*log10(pout/pin)
* half the power in the 50 ohm over the source's available 5 mW
let transducer = db(v(rfout))
meas ac gain_db find gain at=60e9
meas ac gt_db find transducer at=60e9
.endc
.end
