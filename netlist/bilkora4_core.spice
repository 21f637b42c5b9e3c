* bilkora4_core: the four-way version's analog top level
* Two copies of the two-way's active chain (pre-driver, interstage, driver, splitter and two
* power units, the same drawn cells) between one input balun with two secondaries and one
* four-way combining balun. Two bias blocks with their iref and vb joined bias both chains
* from one bench reference, so neither chain can lose its bias alone.
.include coil.spice
.include inbalun4.spice
.include pre.spice
.include interstage.spice
.include driver.spice
.include splitter.spice
.include pu.spice
.include balun4.spice
.include bias.spice
.include emitter.spice

.subckt bilkora4_core rfin rfout vcc gnd iref fc pd

* input balun, one secondary a chain
xin rfin inp1 inn1 ctin1 inp2 inn2 ctin2 gnd inbalun4

* chain 1
xpre1 inp1 inn1 prep1 pren1 pep1 pen1 gnd pre
xinter1 prep1 pren1 vcc drvp1 drvn1 ctdrv1 gnd interstage
xdrv1 drvp1 drvn1 dcp1 dcn1 dep1 den1 gnd driver
xsplit1 dcp1 dcn1 vcc a1p a1n cta1 b1p b1n ctb1 gnd splitter
xpua1 a1p a1n oa1p oa1n ea1p ea1n pd gnd pu
xpub1 b1p b1n ob1p ob1n eb1p eb1n pd gnd pu

* chain 2
xpre2 inp2 inn2 prep2 pren2 pep2 pen2 gnd pre
xinter2 prep2 pren2 vcc drvp2 drvn2 ctdrv2 gnd interstage
xdrv2 drvp2 drvn2 dcp2 dcn2 dep2 den2 gnd driver
xsplit2 dcp2 dcn2 vcc a2p a2n cta2 b2p b2n ctb2 gnd splitter
xpua2 a2p a2n oa2p oa2n ea2p ea2n pd gnd pu
xpub2 b2p b2n ob2p ob2n eb2p eb2n pd gnd pu

* emitter returns
xepp1 pep1 gnd emitter_pre4
xepn1 pen1 gnd emitter_pre4
xedp1 dep1 gnd emitter_driver
xedn1 den1 gnd emitter_driver
xea1p ea1p gnd emitter
xea1n ea1n gnd emitter
xeb1p eb1p gnd emitter
xeb1n eb1n gnd emitter
xepp2 pep2 gnd emitter_pre4
xepn2 pen2 gnd emitter_pre4
xedp2 dep2 gnd emitter_driver
xedn2 den2 gnd emitter_driver
xea2p ea2p gnd emitter
xea2n ea2n gnd emitter
xeb2p eb2p gnd emitter
xeb2n eb2n gnd emitter

* combiner
xbalun oa1p oa1n ob1p ob1n oa2p oa2n ob2p ob2n vcc rfout gnd balun4

* bias: two blocks, one a chain, with iref and vb joined
xbias1 vb1 fc pd vcc gnd bias
xbias2 vb2 fc pd vcc gnd bias
* each block's drawn route from the macro's one iref pin, as the two-way's
rroute1 iref vb1 0.114
rroute2 iref vb2 0.114
* vb strap between the two blocks, which sit side by side between the chains: 20 um of
* TopMetal1 4 um wide, 0.1 ohm at its 0.021 ohm a square (the sheet value of layout/estimate.py)
rjoin vb1 vb2 0.1
* 5 ohm to each centre tap, as the two-way's, from the chain's own block
xfin1 vb1 ctin1 gnd rsil w=6e-6 l=3e-6 b=0
xfdrv1 vb1 ctdrv1 gnd rsil w=6e-6 l=3e-6 b=0
xfa1 vb1 cta1 gnd rsil w=6e-6 l=3e-6 b=0
xfb1 vb1 ctb1 gnd rsil w=6e-6 l=3e-6 b=0
xfin2 vb2 ctin2 gnd rsil w=6e-6 l=3e-6 b=0
xfdrv2 vb2 ctdrv2 gnd rsil w=6e-6 l=3e-6 b=0
xfa2 vb2 cta2 gnd rsil w=6e-6 l=3e-6 b=0
xfb2 vb2 ctb2 gnd rsil w=6e-6 l=3e-6 b=0
.ends bilkora4_core
