bilkora driver alone: 60 GHz power gain from its interstage into the splitter, in the whole chain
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

* 50 ohm source, input balun, pre-driver and interstage, as in bilkora_core
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
xin rfin inp inn ctin 0 inbalun
xpre inp inn prep pren pep pen 0 pre
xepp pep 0 emitter_pre
xepn pen 0 emitter_pre
xinter prep pren vcc drvp drvn ctdrv 0 interstage

* the driver, with zero-volt sources in its base and collector leads
vbasep drvp basep 0
vbasen drvn basen 0
xdut basep basen colp coln dep den 0 driver
xedp dep 0 emitter_driver
xedn den 0 emitter_driver
vcolp dcp colp 0
vcoln dcn coln 0

* splitter, both power units with their emitter returns, balun into 50 ohm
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
let icp_ma = 1000*i(vcolp)
let icn_ma = 1000*i(vcoln)
print icp_ma icn_ma
ac lin 3 59e9 61e9

* operating power gain, the power into the splitter over the power into the bases
let iinp = i(vbasep)
let iinn = i(vbasen)
let ioutp = -i(vcolp)
let ioutn = -i(vcoln)
let pin = 0.5*(real(v(basep))*real(iinp) + imag(v(basep))*imag(iinp) + real(v(basen))*real(iinn) + imag(v(basen))*imag(iinn))
let pout = 0.5*(real(v(colp))*real(ioutp) + imag(v(colp))*imag(ioutp) + real(v(coln))*real(ioutn) + imag(v(coln))*imag(ioutn))
let gain = 10*log10(pout/pin)
meas ac gain_db find gain at=60e9
.endc
.end
