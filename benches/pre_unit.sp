bilkora pre-driver alone: 60 GHz power gain from the input balun into the interstage, in the whole chain
.include ../netlist/coil.spice
.include ../netlist/inbalun.spice
.include ../netlist/pre.spice
.include ../netlist/interstage.spice
.include ../netlist/driver.spice
.include ../netlist/splitter.spice
.include ../netlist/pu.spice
.include ../netlist/balun.spice
.include ../netlist/bias.spice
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
xfin vb ctin 0 rsil w=6e-6 l=3e-6 b=0
xfdrv vb ctdrv 0 rsil w=6e-6 l=3e-6 b=0
xfa vb cta 0 rsil w=6e-6 l=3e-6 b=0
xfb vb ctb 0 rsil w=6e-6 l=3e-6 b=0

* 50 ohm source into the input balun
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
xin rfin bip bin ctin 0 inbalun

* pre-driver, with zero-volt sources in its base and collector leads
vbasp bip inp dc 0
vbasn bin inn dc 0
xdut inp inn outp outn pep pen 0 pre
vcolp outp prep dc 0
vcoln outn pren dc 0
xepp pep 0 emitter_pre
xepn pen 0 emitter_pre

* the rest of the chain, as in bilkora_core
xinter prep pren vcc drvp drvn ctdrv 0 interstage
xdrv drvp drvn dcp dcn dep den 0 driver
xedp dep 0 emitter_driver
xedn den 0 emitter_driver
xsplit dcp dcn vcc ap an cta bp bn ctb 0 splitter
xpua ap an oap oan eap ean pd 0 pu
xpub bp bn obp obn ebp ebn pd 0 pu
xeap eap 0 emitter
xean ean 0 emitter
xebp ebp 0 emitter
xebn ebn 0 emitter
xbalun oap oan obp obn vcc rfout 0 balun
rout rfout 0 50

.control
op
let icp_ma = -1000*i(vcolp)
let icn_ma = -1000*i(vcoln)
print icp_ma icn_ma
ac lin 3 59e9 61e9

* operating power gain, the power into the interstage over the power into the pre-driver's
* ports, so the input balun's mismatch is left out
let iinp = i(vbasp)
let iinn = i(vbasn)
let ioutp = i(vcolp)
let ioutn = i(vcoln)
let pin = 0.5*(real(v(inp))*real(iinp) + imag(v(inp))*imag(iinp) + real(v(inn))*real(iinn) + imag(v(inn))*imag(iinn))
let pout = 0.5*(real(v(outp))*real(ioutp) + imag(v(outp))*imag(ioutp) + real(v(outn))*real(ioutn) + imag(v(outn))*imag(ioutn))
let gain = 10*log10(pout/pin)
meas ac gain_db find gain at=60e9
meas ac gain59_db find gain at=59e9
meas ac gain61_db find gain at=61e9
.endc
.end
