* emitter returns from the drawn emitter buses to ground, one for each stage
* Keep each coil's l a plain number, because bilkora.stability reads it from the xcoil line.

.subckt emitter e gnd

* drawn bus and group straps
* The extraction holds no inductance or resistance, so the bus arms folded by layout/estimate.py sit here.
lemit e bus 1.6p
remit bus tap 0.025

* coil
* 22.4 pH plus the bus stays at or above the stability search's least value (doc/stability.rst).
xcoil tap gnd coil l=22.4p
.ends emitter

* emitter_pre: a pre-driver side
.subckt emitter_pre e gnd

* drawn bus down to the port
lemit e bus 5.0p
remit bus tap 0.28

* coil
* 205 pH against the stability search's least stable value (doc/stability.rst). gm*w*Le stays
* above 3 at every corner, so the stage's transconductance is close to 1/(w*Le) and hardly follows fT.
xcoil tap gnd coil l=205p
.ends emitter_pre

* emitter_driver: a driver side
.subckt emitter_driver e gnd

* drawn bus down to the port
lemit e bus 3.6p
remit bus tap 0.081

* coil
* 31 pH, above the stability search's least value, and 3 pH over the 28 pH of the schematic
* driver, so the RF-supply power at tt stays under 115 mW once the drawn wiring is folded in.
xcoil tap gnd coil l=31p
.ends emitter_driver

* emitter_pre4: a pre-driver side of the four-way version
.subckt emitter_pre4 e gnd

* drawn bus down to the port, as the two-way's
lemit e bus 5.0p
remit bus tap 0.28

* coil
* The input balun splits the drive in two, 3 dB less to each chain. 125 pH against the
* two-way's 205 pH wins the 3 dB back, so each driver sees the two-way's drive and the
* four-way's gain at tt is the two-way's plus 3 dB (Four-way version, Gain); it stays far
* above the stability search's least value (Stability and the emitter coils).
xcoil tap gnd coil l=125p
.ends emitter_pre4
