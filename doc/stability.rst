Stability and the emitter coils
===============================

Every RF stage of Bilkora is a common-emitter pair with a coil from each
emitter to ground. We pick that coil with ``make stability``
(``python3 -m bilkora.stability``), which runs the routine of
``bilkora/condense.py`` on each stage at all five corners.

How the search works
--------------------

Each stage is simulated with its own windings, its ballast, its centre-tap
feeds and the real bias block, and with nothing else. The far sides of the
windings are left open, so the answer holds whatever drives or loads the
stage. The two power units share the splitter and the balun, so the power-unit
circuit holds both units, and both get the candidate coil.

``bilkora.nodal`` injects a 1 A AC current (DC 0, so the bias stays put) at the
stage's input pair, output pair and emitter nodes in turn, reads the node
voltages from 1 to 120 GHz and inverts the result to the nodal admittance
matrix. The coil that the netlist already has is subtracted from the emitter
diagonal. For each candidate from 5 to 100 pH in 5 pH steps the routine adds
the candidate coil's admittance (the coil model of ``netlist/coil.spice``),
condenses the matrix to the four ports by the determinant-ratio formula
(Han, Compact Transformer Based Power Combination Techniques for
Millimeter-Wave CMOS Power Amplifiers, Section 2.3), splits the four-port into
its differential and common-mode two-ports, and checks Rollett K above 1 and
|delta| below 1 at every frequency, corner and mode. The least candidate that
passes is the answer. No candidate is smaller than 5 pH, because an emitter's
own vias and ground return come to about that. When no candidate passes, the
routine stops with the worst corner, mode and frequency of the best one.

Results
-------

The table is the output of ``make stability`` on the netlists of this
revision (schematic, all five corners). The gain is the maximum available or
stable gain of the stage at 60 GHz at ss_hot with the chosen coil, and the loss
is what the coil costs against grounded emitters. The worst point is where the
chosen coil has the least margin.

.. list-table::
   :header-rows: 1

   * - Stage
     - Least stable coil
     - In the netlist
     - Gain at ss_hot
     - Loss
     - Worst point
   * - pre
     - 30 pH
     - 350 pH
     - 7.27 dB
     - 3.54 dB
     - K 1.047 at ff_cold, differential, 56 GHz
   * - driver
     - 10 pH
     - 22 pH
     - 7.68 dB
     - 3.39 dB
     - |delta| 0.970 at ff_hot, differential, 1 GHz
   * - pu
     - 10 pH
     - 10 pH
     - 4.86 dB
     - 3.20 dB
     - |delta| 0.963 at ff_hot, differential, 1 GHz

The power units carry the routine's value. The pre-driver and the driver carry
more than the least stable coil, and the reason is the drive level. The input
is 0 dBm, so with the least coils every stage runs deep in compression at tt,
its DC current climbs, and the RF supply takes 135 mW against the 120 mW limit
of the specification. A 350 pH coil turns the pre-driver into a linear buffer
with little gain, and 22 pH on the driver trims the rest. We swept these two
coils with the power and sp benches at tt and ss_hot (schematic) and took the
pair that meets both the 120 mW at tt and the 12 dB small-signal gain at ss_hot.
Both margins are thin (about 1 mW and 0.8 dB). See
``doc/failures/overdrive_power.md``.

Why each stage is taken alone
-----------------------------

A first version of the routine condensed each stage inside the whole
amplifier, with the other stages attached. The lossy neighbours then made every
stage look stable with the least candidate, while the whole amplifier was not
(K of -30 in the sp bench with 5 pH everywhere). A second version took the power
unit without its twin, and chose 10 pH at a time when the sp bench needed
15 pH, because the two units ring against each other through the shared
splitter and balun. The version above fixes both. With the present windings,
the sp bench holds K above 2.4 at every corner with the coils of the netlist.
