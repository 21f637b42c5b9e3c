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

The four-way version (``bilkora4_core``) adds two stages of its own. In
``pre4`` both chains' pre-drivers sit on the input balun with two secondaries
(``inbalun4``), each loaded by its own interstage, and all four pre-driver
emitters get the candidate coil. Chain 1's pre-driver gives the ports. In
``pu4`` both splitters, all four power units and the four-way combining balun
(``balun4``) are in the circuit, unit a1 gives the ports, and all eight
power-unit emitters get the candidate coil. Both stages take both bias blocks
with vb1 and vb2 joined as in the core, on the four-way bench's 6 mA
reference, and the eight centre-tap feeds are read from the core. The
four-way's driver stage is the two-way's exactly (the same interstage, driver
and splitter), so the ``driver`` rows below hold for both versions.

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
\|delta\| below 1 at every frequency, corner and mode. The least candidate that
passes is the answer. No candidate is smaller than 5 pH, because an emitter's
own vias and ground return come to about that. When no candidate passes, the
routine stops with the worst corner, mode and frequency of the best one.

Results
-------

The table is the output of ``make stability`` on the netlists of this
revision, at all five corners. ``make stability`` runs the search twice: on
the schematics, and again with the four drawn blocks' extracted netlists
(``signoff extract signoff/NAME.toml NAME``) in place of theirs, with the
drawn wiring folded into the windings and emitter returns in both runs. The
gain is the maximum available or stable gain of the stage at 60 GHz at ss_hot
with the chosen coil, and the loss is what the coil costs against grounded
emitters. The worst point is where the chosen coil has the least margin.

.. list-table::
   :header-rows: 1

   * - Stage
     - Run
     - Least stable coil
     - In the netlist
     - Gain at ss_hot
     - Loss
     - Worst point
   * - pre
     - schematic
     - 10 pH
     - 205 pH coil plus 5.0 pH drawn
     - 8.67 dB
     - 1.10 dB
     - K 1.070 at ff_cold, differential, 70 GHz
   * - pre
     - extracted
     - 10 pH
     - 205 pH coil plus 5.0 pH drawn
     - 8.48 dB
     - 1.17 dB
     - K 1.116 at ff_cold, differential, 69 GHz
   * - driver
     - schematic
     - 20 pH
     - 31 pH coil plus 3.6 pH drawn
     - 9.06 dB
     - 3.76 dB
     - K 1.015 at ff_cold, differential, 57 GHz
   * - driver
     - extracted
     - 20 pH
     - 31 pH coil plus 3.6 pH drawn
     - 8.86 dB
     - 3.92 dB
     - K 1.063 at ff_cold, differential, 57 GHz
   * - pu
     - schematic
     - 15 pH
     - 22.4 pH coil plus 1.6 pH drawn
     - 6.32 dB
     - 3.91 dB
     - K 1.027 at ff_cold, differential, 53 GHz
   * - pu
     - extracted
     - 15 pH
     - 22.4 pH coil plus 1.6 pH drawn
     - 3.31 dB
     - -3.52 dB
     - \|delta\| 0.947 at ff_cold, differential, 1 GHz
   * - pre4
     - schematic
     - 10 pH
     - 125 pH coil plus 5.0 pH drawn
     - 6.68 dB
     - 0.89 dB
     - K 1.094 at ff_cold, differential, 75 GHz
   * - pre4
     - extracted
     - 5 pH
     - 125 pH coil plus 5.0 pH drawn
     - 8.20 dB
     - 0.65 dB
     - K 1.005 at ff_cold, differential, 71 GHz
   * - pu4
     - schematic
     - 15 pH
     - 22.4 pH coil plus 1.6 pH drawn
     - 1.29 dB
     - 2.15 dB
     - \|delta\| 0.946 at ff_cold, differential, 1 GHz
   * - pu4
     - extracted
     - 15 pH
     - 22.4 pH coil plus 1.6 pH drawn
     - 0.53 dB
     - 2.91 dB
     - \|delta\| 0.946 at ff_cold, differential, 1 GHz

The pre4 and pu4 rows come from
``python3 -m bilkora.stability --stages pre4 pu4 --jobs 2`` on commit
7733cb5, run once on the schematics and once with ``--extracted``, at all five
corners. Run on the same commit, the two-way's three stages gave their rows
above unchanged, in both runs. The four-way's pre-drivers carry 125 pH plus
5.0 pH of bus, far above the least stable coil in both runs (10 pH on the
schematics, and 5 pH extracted, which is the smallest candidate). The
four-way's power units carry the two-way's 22.4 pH plus 1.6 pH, above the
15 pH of both runs.

The pu4 gain column reads low for the reason given below for the extracted
pu. Unit a1's ports also see the other three units through the two splitters
and balun4, which load it heavily at 60 GHz. On the matrices of these runs,
with 15 pH at ss_hot, K at 60 GHz is 5.0 on the schematics and 6.1 extracted,
and the stage's maximum available gain peaks at 8.8 dB between 44 and 46 GHz.
The extracted pre4 has more gain than its schematic (7.65 dB against
6.68 dB with 10 pH at ss_hot), where the two-way's pre-driver loses 0.19 dB.
The likely reason, which we have not checked further, is that inbalun4's
secondary tuning was fitted with the drawn blocks extracted, so the schematic
pre-drivers, with less capacitance at their bases, sit off tune.

The driver's least value rose from 15 to 20 pH against the previous revision,
because its base feed (19.5 pH a side) now sits in the interstage's secondary.
It carries 31 pH.

Each stage's emitter path is its drawn bus (``lemit`` in
``netlist/emitter.spice``) in series with its lumped coil, and each stage has
its own block there (``emitter_pre``, ``emitter_driver``, ``emitter``, and
``emitter_pre4`` for the four-way's pre-drivers). The
routine reads only the coil from that block's ``xcoil`` line and tries each
candidate as the whole path from emitter to ground, so it is the coil plus
``lemit`` that must stay at or above its answer.

The extracted power unit gives the same least coil as the schematic. Its gain
and loss columns read oddly, and the likely reason is the embedding. The routine
takes the power unit with the splitter and the balun, and unit b stays in the
circuit, so the matrix at unit a's ports also holds the path through the
splitter, unit b and the balun. That path is resonant near 60 GHz. With the
extracted capacitors the transadmittance from ap to oap at 60 GHz is about
half the schematic's, and with them left out it matches the schematic to
0.3%, while no single group of capacitors (base side or collector and emitter
side) accounts for it alone. We have not traced it further. K and delta are
judged on the same matrices, so the answer holds for the stage as the routine
embeds it, and the sp bench of the whole amplifier (K above 7.7) agrees.

Every stage carries at least the routine's value. The runs of margin attempt 1
(one-emitter power unit, schematic) chose 10, 15 and 20 pH, and the sp-bench
fit of that attempt first chose 18 pH for the power unit, which the routine
refused (``doc/failures/pu_coil_below_least.md``).

The pre-driver and the driver carry more than the least stable coil, and the
reason is the gain spread over the corners, not stability. A heavily
degenerated pre-driver (gm w Le above 3) has a transconductance close to
1/(w Le) at every corner, so it adds gain that hardly follows fT, and the
205 pH and 28 pH were fitted with the windings for gain at ss_hot against the
spread from ss_hot to tt, the input match at every corner and the supply
power at tt (``doc/margin.rst``). Once the pre-driver and the driver were drawn
and their wiring folded in, the driver's coil went to 31 pH to hold the
supply power at tt under 115 mW (``doc/layout.rst``).

With the coils of the netlist the sp bench holds K above 7.7 and \|delta\| under
0.95 from 1 to 120 GHz at every corner (CI run of commit f38113f, all four
active blocks extracted).

The earlier table (first cut, 0.5 mA an emitter, power unit of 24 emitters a
side) had 30, 10 and 10 pH as the least values and 350, 22 and 10 pH in the
netlist.

Why each stage is taken alone
-----------------------------

A first version of the routine condensed each stage inside the whole
amplifier, with the other stages attached. The lossy neighbours then made every
stage look stable with the least candidate, while the whole amplifier was not
(K of -30 in the sp bench with 5 pH everywhere). A second version took the power
unit without its twin, and chose 10 pH at a time when the sp bench needed
15 pH, because the two units ring against each other through the shared
splitter and balun. The version above fixes both.
