Bias block layout
=================

The bias block is drawn by ``layout/bias.py`` from IHP's PCells and is 78.9 x 38.6 um (3046 um2). The 30 x 30 um
bypass fills the left side. Right of it the three reference devices and the replica sit in one row at an 8 um
pitch, and the fast-charge logic lies under the row: PMOS on a vcc rail, five Metal3 tracks, NMOS on the ring.
A Metal3 spine beside the bypass joins the vb bus, the charge source, the power-down switch and the top plate.

.. figure:: plots/bias_layout.png

   The drawn bias block, main layers only (``python3 layout/plot.py``).

Every column is the same: an npn13G2 (Nx = 1) in the PCell's orientation, its collector up to the vb bus, its
base stub down to the base line and its emitter strap down to the pad over its rsil. The replica has its emitter
switch where a reference has its rsil, so it sees the reference's own wiring. iref enters over the middle device
and splits equally, and the emitter currents return along a ground bus under the rsil row to the gnd port over
the middle device. Substrate taps ring the block.

=====  =========  ================================================================
Port   Metal      Place
=====  =========  ================================================================
vb     TopMetal1  left edge on the bypass's top plate, toward the centre-tap feeds
vb     TopMetal1  top edge over the middle device, where iref enters
gnd    TopMetal1  ground bus over the middle device
vcc    Metal2     right edge, on the vcc rail
fc     Metal2     right edge, end of the fc track
pd     Metal2     right edge, end of the pd track
=====  =========  ================================================================

The extraction gives the wires no resistance or inductance, so ``python3 layout/bias.py --wiring`` estimates
them from the script's constants with the strip formulas of ``layout/estimate.py``.

===============================================  =========  ======  =====  =====  ======
Part                                             Metal      l (um)  w      pH     ohm
===============================================  =========  ======  =====  =====  ======
vb bus, iref entry to an outer collector         M3 to M5   8.0     2.4    3.4    0.114
vb bus, first collector to the spine             M3 to M5   9.0     2.4    4.0    0.129
vb strap, spine to the top plate                 TM1        4.5     4.0    1.2    0.024
top plate, strap to the vb port                  TM1        29.0    29.0   8.6    0.021
vb port strap                                    TM1        3.0     6.0    0.7    0.011
spine, bus to the charge source                  M3         21.5    2.0    14.7   1.109
spine, charge source to the power-down switch    M3         6.5     2.0    3.0    0.332
emitter strap, each device                       M3 to M5   3.7     3.0    1.1    0.042
ground bus, outer device to the gnd port         M1 to TM1  8.0     3.0    2.6    0.028
base line, base resistor to the far base         M2         21.5    0.8    17.4   2.768
replica base drop, vb bus to the base line       M3         4.4     1.2    2.0    0.378
sense line, replica collector to the comparator  M3         59.5    0.6    62.3   10.21
vcc rail, port to the charge source              M1, M2     39.0    1.2    32.4   1.899
===============================================  =========  ======  =====  =====  ======

The vb path from the bus to the port (0.19 ohm, 15 pH) is common to the four centre-tap feeds and folds into them.
The iref route is in series with the reference current source, so it moves nothing. The emitter strap and the
ground bus add 0.04 to 0.07 ohm to each 2.19 ohm rsil, which lifts vb by at most 0.1 mV at 1 mA.

Wire widths follow the maximum current densities of the SG13G2 Process Specification (Rev. 1.2, Section 2.15, 11
years at 105 C, which covers 85 C). At 85 C the bench reference is 3.58 mA, 1.19 mA a device.

====================  ==========================================  =======  ===============================
Path                  Drawn                                       Limit    DC at 85 C
====================  ==========================================  =======  ===============================
collector, a device   Metal1 tab 1.8 um (1 mA/um), 8 Via1          1.8 mA   1.19 mA
collector contact     PCell's 1.65 um bar, 5 contacts' worth      1.5 mA   1.19 mA
emitter, a device     PCell's 8 Via1, 9 Via2, 22 Via1 on the pad  3.2 mA   1.19 mA
rsil head             contact bar in place of 16 contacts         1.76 mA  1.19 mA
vb bus                Metal3 to Metal5, 2.4 um                    14.4 mA  1.19 mA and the base currents
iref entry            4 TopVia1 (1.4 mA each)                     5.6 mA   3.58 mA
ground bus            Metal1 to TopMetal1, 3 um                   72 mA    3.58 mA at the port
spine and its strap   Metal3 2 um, 3 TopVia1                      4 mA     base currents, under 0.6 mA
====================  ==========================================  =======  ===============================

The specification limits rsil by its contacts, and the kit's rsil PCell rates each at 0.11 mA. The charge source
and the vcc rail carry up to 3 mA for about a nanosecond at each wake-up and nothing at DC.
