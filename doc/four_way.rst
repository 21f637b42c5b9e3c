Four-way version
================

The four-way version (bilkora4) is the amplifier for the longer links. It
doubles the output power by running two copies of the two-way's active chain
side by side, each with its pre-driver, interstage, driver, splitter and two
power units, between an input balun with two secondaries and a four-way
combining balun. Every active block is one of the two-way's four drawn cells,
unchanged, so the four-way is signed off on the same extractions.

::

                           +=[pre]=[interstage]=[driver]=[splitter]=+=[pu a1]=+
    rfin -[inbalun4]=======|                                        \=[pu b1]=|=[balun4]- rfout
                           +=[pre]=[interstage]=[driver]=[splitter]=+=[pu a2]=|
                                                                    \=[pu b2]=+
            [bias] || [bias] <- iref (6 mA at 27 C)     fc, pd from the one sequencer

The macro's ports are the two-way's (Bilkora datasheet, Ports), with one
difference: iref carries twice the two-way's reference, 6 mA at 27 C,
proportional to absolute temperature. The sequencer is the two-way's and
drives both bias blocks and all four power units' sleep switches.

The core is ``netlist/bilkora4_core.spice``. Its nets carry the chain's number
(``inp1``, ``ctdrv2``) and the power units are a1 and b1 in chain 1 and a2 and
b2 in chain 2, so a probe such as ``v(xcore.xpua2.bp1)`` or
``i(l.xcore.xbalun.lb1p2)`` reads exactly what its two-way counterpart reads.

Input balun
-----------

``inbalun4`` has one primary between two centre-tapped secondaries, each the
two-way's secondary (242 pH) with its pre-driver's base feed in series. The
two secondaries couple to each other by 0.3, as the splitter's do. In phase,
each secondary also links the other's flux, so it reads more inductance than
alone. The primary and both tuning capacitors were fitted to 50 ohm on the
four-way's sp bench at tt with the drawn blocks extracted (``signoff sim
signoff/bilkora4.toml sp --corner tt``, values edited in the run's deck):
110 pH with 12 fF on the primary, and 9 fF on each secondary against the
two-way's 19.85 fF. A loosely coupled, tuned transformer does not scale by its
turns ratio, so the primary lands near the two-way's 99 pH rather than at
twice it; the first cut at twice it is ``doc/failures/inbalun4_scaled_primary.md``.

With 100 ohm on each secondary, each takes 0.47 of the two-way's one
secondary's power (``tests/test_four_way_baluns.py``), so the split costs each
chain 3.3 dB.

Gain
----

The pre-driver's emitter coil sits outside the drawn core. In the two-way its
205 pH throws away about 3.5 dB so that the driver is not overdriven at tt.
The four-way lowers it to 125 pH (``emitter_pre4``), which wins back the
split, so each driver sees the two-way's drive and the four-way's gain at tt
is the two-way's plus 3 dB. The sweep below was run on the sp bench at tt
with the fitted input balun and the drawn blocks extracted (``signoff sim
signoff/bilkora4.toml sp --corner tt``, the coil edited in the run's deck).

.. list-table::
   :header-rows: 1

   * - Pre-driver coil
     - Gain at 60 GHz, tt
     - Input return loss, 57 to 64 GHz
   * - 205 pH (the two-way's)
     - 16.00 dB
     - 15.4 dB
   * - 165 pH
     - 17.07 dB
     - 17.2 dB
   * - 145 pH
     - 17.68 dB
     - 18.5 dB
   * - 125 pH (chosen)
     - 18.35 dB
     - 20.0 dB
   * - 100 pH
     - 19.28 dB
     - 18.1 dB

The two-way's gain at tt is 15.33 dB on the same netlists (``signoff sim
signoff/bilkora.toml sp --corner tt``), so 125 pH puts the
four-way 3.0 dB above it. The stability search's least stable coil for the
four-way's pre-driver stage is 10 pH on the schematics and 5 pH with the
blocks extracted (Stability and the emitter coils), far below 125 pH.

Combiner
--------

``balun4`` puts four secondaries in parallel on the 50 ohm output. Each power
unit keeps the two-way's primary, and its secondary has twice the two-way's
inductance (299.6 pH) and twice its loss, so each transformer is the two-way's
with its secondary side scaled in impedance by 2. Driven in phase, each
secondary then sees 200 ohm where the two-way's sees 100 ohm, each primary
sees the two-way's load line, and the four secondaries together load the
output as the two-way's two do, so the two-way's 40 fF still tunes it.
``tests/test_four_way_baluns.py`` drives every unit's collectors with 1 A in
phase and finds each of the four-way's primaries equal to the two-way's to
within rounding from 57 to 64 GHz.

We chose four in parallel over two series pairs in parallel. The pairs would
need secondaries of half the two-way's inductance, 75 pH, where the strip that
joins a pair is a much larger share of the winding, and the joining point
between the two secondaries of a pair would float at RF and need its own
common-mode damping. The parallel connection keeps every secondary alike and
grounded at one end.

Each chain's pair of units has its own damped supply bypass (1.35 pF with
10 ohm), as the two-way's one pair has.

Bias
----

Two bias blocks, one beside each chain, share the one bench reference. Each
block's drawn route from iref (0.114 ohm) is kept, and their vb nodes are
joined by a 20 um TopMetal1 strap of 0.1 ohm, so the six reference devices
form one mirror of 6 mA. Each chain's four centre taps are fed from its own
block by the two-way's 5 ohm rsil feeds.

Joining the blocks does two things. The mismatch of the six reference devices
averages over both chains, and no chain can lose its bias alone. The design
review worked the other choice, a bench reference for each chain (Design
review, third round): one missing reference leaves fast-charge lifting that
chain's vb for 10 to 15 ns, then lets it collapse while ready rises anyway,
and two live units of four give at most 9 dBm at ss_hot. With the blocks
joined, the one reference either biases both chains or neither. That case was
worked in the review and not simulated here.

The sleep current of the two blocks and eight sleep switches is 0.054 uA at
ff_hot (sleep bench, ``signoff sim``, drawn blocks extracted), twice the
two-way's.

Mismatch
--------

The mismatch bench (``benches/mm4.sp``) reads each power unit's differential
collector current at 60 GHz and reports its amplitude and phase against the
mean of the four, the spread, and the four-arm combining efficiency
``|a1 + a2 + a3 + a4|^2 / (4 (|a1|^2 + ... + |a4|^2))``. Over ten fixed-seed
samples at tt (``signoff sim signoff/bilkora4.toml mm --corner tt --samples
10``, drawn blocks extracted) the mean efficiency is 0.993 and the worst
sample 0.980, a loss of 0.09 dB, against under 0.001 dB in the two-way.

The spread is mostly between the chains, not between the units of one chain.
Units a1 and b1 move together, as do a2 and b2, because each pair shares a
pre-driver and driver, and the chains differ by about 0.77 dB and 6 degrees
(sigma) against 0.47 dB and 2 degrees between units of one chain. The
two-way has no such term, because its two units share one driver.

Stability
---------

``make stability`` searches the four-way's pre-driver stage (both
pre-drivers on ``inbalun4`` with both interstages as loads) and its power-unit
stage (both splitters, all four units and ``balun4``) at the five corners, on
the schematics and with the drawn blocks extracted. Its driver stage is the
two-way's exactly. The least stable coils are 10 and 5 pH for the pre-driver
(125 pH in the netlist) and 15 pH for the power units in both runs (22.4 pH),
so both coils are above them (Stability and the emitter coils, Results).

Results
-------

In CI on commit 59c2fac (``signoff run signoff/bilkora4.toml``, drawn blocks
extracted) every row of the four-way is met and the configuration ends
SIGNOFF PASS. The output at 0 dBm in is 15.30 dBm at ss_hot and 17.14 dBm at
tt, the gain at 60 GHz 16.29 dB (ss_hot) to 19.60 dB (ff_cold), and the
RF-supply power at tt 226.4 mW, with 220.5 to 237.9 mW over the ten mismatch
samples. The least base current is 2.79 uA, at ff_cold, and the wake-up at
most 3.30 ns (ff_hot). The datasheet's four-way section has the whole table.

At the fast corners the supply is 272 mW (ff_cold) and 278 mW (ff_hot)
(power bench, ``signoff sim`` at each corner on the same netlists, drawn
blocks extracted), above the 240 mW that the row holds at tt only, and in CI
the DC current of a side
shifts by up to 93% under drive at ff_cold (the two-way's out-of-reach row
ic_shift, printed here). Both follow the two-way's behaviour at those corners,
doubled.

Verification
------------

``signoff/bilkora4.toml`` runs the four-way's sp, power, wake, sleep and kick
benches at the five corners and its mismatch bench and power bench at tt over
ten fixed-seed samples, with the four drawn blocks extracted. Its rows are the
project's own: output at least 13 dBm at ss_hot, gain at least 12 dB, droop
at most 3 dB, K above 1 and \|delta\| below 1 at every corner, RF-supply
power at most 240 mW at tt, sleep current at most 1 uA at ff_hot, wake-up at
most 25 ns and a positive least base current at every corner, and the kick
bench's ring-down as the two-way's. The combining efficiency, the units'
spreads and the RF-supply power over the ten samples are printed.

The wake bench runs the sequencer in Icarus (d_cosim) as the two-way's does,
with 16 collector currents to settle. The kick bench kicks chain 1's four
centre taps, its units' bases, its units against each other, and chain 1
against chain 2 in odd and common mode; chain 2 is not kicked on its own,
because the chains are alike and a kick into one rings any mode that the
joined vb and the shared baluns couple into the other.

One planted fault guards the combiner: power unit b2's winding is entered
with the other sense (``tests/faults/balun4_unit_reversed.patch``), so that
unit drives against the other three, and the output row catches it (9.64 dBm
at ss_hot against 13 dBm, ``signoff run signoff/bilkora4.toml --only
faults``).

The drive sweep, PAE and the envelope model's fit to the four-way are ``make
four-way-sweep`` (``doc/four_way_sweep.rst``), and the datasheet's gain and
drive plots are ``make datasheet``.

Not run for the four-way: the VSWR and overdrive benches of the ruggedness
rows, the crossings of ``make crossings``, the all-schematic runs of ``make
schematic``, and a run with one bias block's reference route open. The
four-way's units see the two-way's load line and drive, so the two-way's
ruggedness results are the expected ones, but no four-way case was run.
