* bilkora_core: the amplifier's analog top level
.include coil.spice
.include inbalun.spice
.include pre.spice
.include interstage.spice
.include driver.spice
.include splitter.spice
.include pu.spice
.include balun.spice
.include bias.spice
.include emitter.spice

.subckt bilkora_core rfin rfout vcc gnd iref fc pd

* input chain
xin rfin inp inn ctin gnd inbalun
xpre inp inn prep pren pep pen gnd pre
xinter prep pren vcc drvp drvn ctdrv gnd interstage
xdrv drvp drvn dcp dcn dep den gnd driver
xsplit dcp dcn vcc ap an cta bp bn ctb gnd splitter

* power units
xpua ap an oap oan eap ean pd gnd pu
xpub bp bn obp obn ebp ebn pd gnd pu

* emitter returns
xepp pep gnd emitter_pre
xepn pen gnd emitter_pre
xedp dep gnd emitter_driver
xedn den gnd emitter_driver
xeap eap gnd emitter
xean ean gnd emitter
xebp ebp gnd emitter
xebn ebn gnd emitter

* combiner
xbalun oap oan obp obn vcc rfout gnd balun

* bias line, 5 ohm to each centre tap so the taps are separate nets
* (base current times 5 ohm stays under 1.5 mV at ss_hot)
xbias vb fc pd vcc gnd bias
* the bias block's drawn route from its iref entry to the reference collectors (doc/layout.rst);
* in series with the reference current source, so it moves nothing but the source's headroom
rroute iref vb 0.114
xfin vb ctin gnd rsil w=6e-6 l=3e-6 b=0
xfdrv vb ctdrv gnd rsil w=6e-6 l=3e-6 b=0
xfa vb cta gnd rsil w=6e-6 l=3e-6 b=0
xfb vb ctb gnd rsil w=6e-6 l=3e-6 b=0
.ends bilkora_core
