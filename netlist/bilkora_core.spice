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
* Pre-driver: 205 pH against the stability search's least stable value (doc/stability.rst);
* gm*w*Le stays above 3 at every corner, so the stage's transconductance is close to 1/(w*Le)
* and hardly follows fT. Keep each l a plain number, because bilkora.stability reads it.
lbpep pep pep1 5.0p
rbpep pep1 pep2 0.28
xlpep pep2 gnd coil l=205p
lbpen pen pen1 5.0p
rbpen pen1 pen2 0.28
xlpen pen2 gnd coil l=205p
* The drawn emitter buses (lb, rb, estimated in doc/layout.rst) sit in series with the coils.
* Driver: 28 pH against the search's least stable value, fitted with the windings for gain at
* ss_hot against the spread to tt.
lbdep dep dep1 3.6p
rbdep dep1 dep2 0.081
xldep dep2 gnd coil l=31p
lbden den den1 3.6p
rbden den1 den2 0.081
xlden den2 gnd coil l=31p
* Power units
xeap eap gnd emitter
xean ean gnd emitter
xebp ebp gnd emitter
xebn ebn gnd emitter

* combiner
xbalun oap oan obp obn vcc rfout gnd balun

* bias line, 5 ohm to each centre tap so the taps are separate nets
* (base current times 5 ohm stays under 1.5 mV at ss_hot)
xbias vb fc pd vcc gnd bias
* the macro's iref pin to the bias block; in series with the reference current source, so its
* resistance moves nothing but the source's headroom
rroute iref vb 0.5
xfin vb ctin gnd rsil w=6e-6 l=3e-6 b=0
xfdrv vb ctdrv gnd rsil w=6e-6 l=3e-6 b=0
xfa vb cta gnd rsil w=6e-6 l=3e-6 b=0
xfb vb ctb gnd rsil w=6e-6 l=3e-6 b=0
.ends bilkora_core
