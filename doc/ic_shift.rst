DC current under drive
======================

Every RF stage of Bilkora has a stiff base bias. The reference diodes hold vb
at about 9 ohm, the ballasts are bypassed at RF, and the emitter coils are
shorts at DC. The project row ``ic_shift`` of the power bench asks that the DC
collector current of every side move by at most 25% between the undriven
operating point and 0 dBm in. This page works out what a stiff-Vbe stage does, and why the row
is at odds with a power unit that delivers its load-line swing.

Rectification in an exponential junction
----------------------------------------

Take a junction biased at a fixed DC voltage, which carries IQ undriven, and
drive it with a cosine of amplitude V1 across the junction itself. With
x = V1/VT the collector current is IQ exp(x cos wt). Its DC part and its
fundamental are

.. math::

   I_{DC} = I_Q \, I_0(x), \qquad I_1 = 2 I_Q \, I_1(x)

where I0 and I1 are the modified Bessel functions of the first kind. The DC
current rises with the drive whatever the load does, so the stage rectifies.
A few values (scipy.special):

.. list-table::
   :header-rows: 1

   * - x
     - I_DC / IQ
     - I_1 / IQ
   * - 0.5
     - 1.063
     - 0.516
   * - 0.8
     - 1.167
     - 0.866
   * - 1.0
     - 1.266
     - 1.130
   * - 1.2
     - 1.394
     - 1.429
   * - 1.5
     - 1.647
     - 1.963

The power unit must swing its fundamental to about its own bias current (the
load line of ``doc/output_stage.rst`` needs 12.7 mA of amplitude on a 12 to
15 mA side). I_1 = IQ needs x = 0.90, where the DC current is already 1.22 IQ,
and I_1 = 1.06 IQ needs x = 0.95 and 1.24 IQ. So the power unit reaches about
24% at the edge of its linear swing, before any compression. At the 1 dB
compression point the collector clips against the knee while the base drive
keeps growing, and x of 1.2 to 1.5 gives 39 to 65%. The first cut's figures
(25 to 65% at 0 dBm in, power bench, schematic) sit in that range.

DC degeneration
---------------

A DC resistance Re in the emitter (the internal re and rcx, the coil's DC
resistance) lowers the junction's DC voltage as the current rises. With
m = IQ Re / VT the DC current y = I_DC / IQ solves

.. math::

   y = I_0(x) \, e^{-m (y - 1)}

.. list-table::
   :header-rows: 1

   * - m
     - y at x = 1.0
     - y at x = 1.5
   * - 0.5
     - 1.166
     - 1.369
   * - 1
     - 1.121
     - 1.264
   * - 2
     - 1.080
     - 1.171

A power-unit side at 12 mA has about 4 ohm of re and rcx (99 ohm an emitter at
ss_hot over 24 emitters), so m is near 1.8, which is why the first cut's power
unit shifts less than the Bessel function alone says. More DC degeneration
costs headroom on the load line (12 mA through 4 ohm is already 48 mV of the
0.63 V a side at ss_hot), and more base resistance costs breakdown margin
(the ballast must stay under 100 ohm to keep BVcer). The fundamental over the
DC current, 2 I1(x) / I0(x), does not depend on m, so degeneration trades
swing for shift and cannot remove it.

What follows for the row
------------------------

With a single-Vbe mirror the DC shift is set by how hard each stage is driven.
The row can be met only if no stage is driven to x much above 0.9 at any
corner with 0 dBm in, while the output at ss_hot still needs the power unit at
its full swing. The gain spread from ss_hot to ff_cold (about 4.6 dB on the
first cut) means that the power unit at ff_cold is driven about 1.7 times
harder than at ss_hot. So the row and the output row of the specification pull
against each other, and the row is kept pending with this analysis and its
attempts rather than eased. The specification's 120 mW row at tt already
bounds the supply power that the shift costs.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ic_shift (power bench, schematic)
   * - 1
     - power unit from 32 to 24 emitters a side, pre-driver coil 20 to 350 pH,
       driver coil 15 to 22 pH, windings retuned
       (``doc/failures/overdrive_power.md``)
     - 262% to 42% at tt; 25.0 to 64.5% over the corners, worst at ff_cold
   * - 2
     - margin attempt 1 of ``doc/margin.rst``: 1 mA an emitter, driver of
       six emitters a side, shunt-matched pre-driver, coils of 205, 28 and
       24 pH, networks refitted; kept
     - 81.3% at ff_cold; 38.9% at tt, 21.0% at ss_hot, 53.0% at ss_cold,
       28.2% at ff_hot
   * - 3
     - margin attempt 2 of ``doc/margin.rst``: a DC tail resistor under each
       pair's emitter coils, 40 and 100 mV of drop; not kept, because the
       output at ss_hot falls under 12 dBm at 100 mV and the row is still
       missed at the cold corners
     - 72.4% (40 mV) and 56.1% (100 mV) at ff_cold

On the drawn amplifier of this revision, with the power unit extracted and the
networks refitted for it and for the crossings, the row reads 18.9 to 88.1%
(power bench, five corners), worst at ff_cold.

Each attempt has its own record in doc/ic_shift/ (attempt_1.md to attempt_3.md), which the row names as out of reach, so it is printed as unmet with its best figure and may stand at a release.

The three attempts agree with the analysis. The shift follows the drive, and
the drive at the cold and fast corners is set by the gain that the slow hot
corner needs. Attempt 3 shows that DC degeneration lowers it at every corner,
but it takes the headroom that the output row needs well before the cold
corners come under 25%.
