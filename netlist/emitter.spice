* emitter: a power-unit side's emitter return from its drawn bus to ground
.subckt emitter e gnd

* drawn bus and group straps
* The extraction holds no inductance or resistance, so the bus arms folded by layout/estimate.py sit here.
lemit e bus 1.6p
remit bus tap 0.025

* coil
* 22.4 pH plus the bus stays at or above the stability search's least value (doc/stability.rst).
* Keep l a plain number, because bilkora.stability reads it from this line.
xcoil tap gnd coil l=22.4p
.ends emitter
