Bilkora datasheet
=================

Bilkora is a 60 GHz power amplifier hard macro on IHP SG13G2. A 50 ohm
single-ended input is split by an input balun and amplified by three
degenerated differential common-emitter stages of npn13G2: a pre-driver, a
driver and two power units in parallel. A two-way parallel combining balun sums
the power units into a single-ended 50 ohm output. A single-Vbe mirror, fed
from the bench with a reference proportional to absolute temperature (3 mA at
27 C), biases every base through the centre taps of the windings, and a
SystemVerilog sequencer fast-charges it on the enable edge.

The four active blocks (pre-driver, driver, bias block and power unit) are
drawn, and the signed-off figures are from the amplifier with all four
extracted (capacitance only, with the drawn wiring's inductance and resistance
folded into the lumped parts) and the windings, coils and feeds as their
schematics. Each table below says which netlist it comes from: the extracted
amplifier, the all-schematic amplifier, or the Verilog-A envelope model
(``doc/envelope_model.rst``).

The four-way version (bilkora4), built from the same drawn blocks for twice
the output power, has its own section at the end.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - rfin
     - input
     - RF
     - 60 GHz input, 50 ohm single-ended, DC-grounded by the input balun
   * - rfout
     - output
     - RF
     - 60 GHz output into 50 ohm, DC-grounded by the output balun
   * - vcc
     - supply
     - RF
     - 1.14 to 1.26 V
   * - gnd
     - ground
     - both
     - RF and logic ground
   * - iref
     - input
     - RF
     - reference current from the bench, proportional to absolute temperature:
       3 mA at 27 C (2.53 mA at -20 C, 3.58 mA at 85 C), off in sleep, and
       at its value by the enable edge; a later reference adds its delay to
       the wake-up
   * - vlogic
     - supply
     - logic
     - 1.2 V sequencer supply (1.08 to 1.32 V)
   * - en
     - input
     - logic
     - enable, asynchronous; low is sleep and resets the sequencer
   * - clk
     - input
     - logic
     - 200 MHz bench clock
   * - count[3:0]
     - input
     - logic
     - fast-charge length in clock cycles, tied to 0 on the macro's boundary
   * - ready
     - output
     - logic
     - high once fast-charge has ended

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - RF supply vcc
     - 1.14 to 1.26 V
   * - Logic supply vlogic
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Reference iref
     - 3 mA at 27 C, proportional to absolute temperature, at its value by
       the enable edge; a later reference adds its delay to the wake-up
   * - Clock clk
     - 200 MHz
   * - Source and load
     - 50 ohm, 60 GHz (57 to 64 GHz band)

Results, extracted blocks
-------------------------

These are from ``signoff run`` in CI on a clean clone of commit f38113f, at
the five corners (tt at 1.2 V and 27 C, ss at 1.14 V and ff at 1.26 V, each at
-20 and 85 C), with the bench reference of 3 mA at 27 C and all four active
blocks extracted. The README has the full table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification
     - Worst corner
     - Range over corners
   * - Small-signal gain at 60 GHz
     - at least 12 dB
     - 13.68 dB (ss_hot)
     - 13.68 to 16.32 dB
   * - Gain droop, 57 to 64 GHz
     - at most 3 dB
     - 0.85 dB (ss_hot)
     - 0.60 to 0.85 dB
   * - Rollett K, 1 to 120 GHz
     - above 1
     - 7.79 (ff_cold)
     - 7.79 to 12.45
   * - Output at 0 dBm in
     - at least 10 dBm
     - 12.65 dBm (ss_hot)
     - 12.65 to 15.04 dBm
   * - RF-supply power at 0 dBm in, tt
     - at most 120 mW
     - 113.3 mW
     -
   * - Enable to collector currents within 5%
     - at most 25 ns
     - 3.26 ns (ff_hot)
     - 1.41 to 3.26 ns
   * - Sleep current, ff_hot
     - at most 1 uA
     - 0.027 uA
     -
   * - RF-supply power and the reference's from 1.2 V, tt (project row)
     - at most 120 mW
     - 116.9 mW
     -
   * - RF-supply power over ten mismatch samples, tt (stretch)
     - at most 120 mW
     - 118.2 mW
     - 111.6 to 118.2 mW
   * - Gain over ten mismatch samples, tt
     - at least 12 dB
     - 15.06 dB
     - 15.06 to 15.70 dB
   * - Peak PAE, tt (stretch)
     - at least 10%
     - 26.1%
     -
   * - Input return loss, 57 to 64 GHz (stretch)
     - at least 10 dB
     - 11.49 dB (ss_cold)
     - 11.49 to 13.45 dB

Results, schematic
------------------

These are from ``make schematic`` on commit f38113f (``signoff sim`` of the
sp, power, pae, wake, sleep, kick and model benches with ``--schematic``, no
mismatch samples), with every block, the four drawn ones too, as its
schematic. The drawn blocks' schematics hold no wire loads, and the lumped
parts were fitted with the extracted blocks, whose wiring adds about 440 fF,
so the schematic amplifier is tuned for loads it does not have. It has 0.2 to
1.3 dB more gain than the extracted one, runs further into compression with
0 dBm in, and draws 129.4 mW at tt. That view is not the one that is signed
off, and its misses are listed here for the record.

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification
     - Worst corner
     - Range over corners
   * - Small-signal gain at 60 GHz
     - at least 12 dB
     - 13.85 dB (ss_hot)
     - 13.85 to 17.65 dB
   * - Gain droop, 57 to 64 GHz
     - at most 3 dB
     - 1.16 dB (ff_hot)
     - 0.17 to 1.16 dB
   * - Rollett K, 1 to 120 GHz
     - above 1
     - 5.81 (ff_cold)
     - 5.81 to 9.93
   * - Output at 0 dBm in
     - at least 10 dBm
     - 12.35 dBm (ss_hot)
     - 12.35 to 14.76 dBm
   * - RF-supply power at 0 dBm in, tt
     - at most 120 mW
     - 129.4 mW (missed)
     -
   * - Enable to collector currents within 5%
     - at most 25 ns
     - 3.30 ns (ff_hot)
     - 1.58 to 3.30 ns
   * - Sleep current, ff_hot
     - at most 1 uA
     - 0.027 uA
     -
   * - Least DC base current under drive (project row)
     - at least 0
     - -0.57 uA (ff_cold, missed)
     -
   * - Model's gain against the transistors
     - at most 0.5 dB
     - 0.056 dB (ss_cold)
     - 0.011 to 0.056 dB
   * - Peak PAE, tt (stretch)
     - at least 10%
     - 18.3%
     -

Results, envelope model
-----------------------

These are from the model bench in the same CI run as the extracted results.
At each corner the bench fits the model to the extracted amplifier, then
simulates the compiled model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Model's gain at 60 GHz (dB)
     - at least 12 (project row)
     - 15.29
     - 13.61
     - 14.80
     - 15.44
     - 16.27
   * - Model's gain less the transistors' (dB)
     - at most 0.5
     - 0.038
     - 0.069
     - 0.073
     - 0.025
     - 0.050
   * - Model's output at 0 dBm in (dBm)
     -
     - 14.15
     - 12.61
     - 13.34
     - 14.51
     - 15.05
   * - Output less the transistors' drive sweep (dB)
     -
     - -0.02
     - -0.04
     - -0.06
     - 0.00
     - +0.02
   * - Model's RF-supply current at 0 dBm in (mA)
     -
     - 97.2
     - 88.9
     - 83.6
     - 113.6
     - 108.2
   * - Current against the transistors' drive sweep
     -
     - +2.9%
     - +2.0%
     - +1.6%
     - +4.0%
     - +2.8%
   * - Model's enable to supply current within 5% (ns)
     -
     - 2.34
     - 2.59
     - 3.10
     - 1.84
     - 1.94

The fitted parameters of each corner in ``doc/envelope_model.rst`` are those of the CI run of a9c1c87, with the 2 mA reference and only the power unit drawn. They were not updated here.

Plots
-----

Every plot comes from ``make datasheet`` on commit f38113f with the four
active blocks extracted, and the mismatch plot from the CI run of that commit
(its ``spec/values.csv``).

.. image:: plots/gain_corners.png

Gain from 1 to 120 GHz at the five corners (sp bench). The gain at 60 GHz is
13.68 dB at ss_hot and 16.32 dB at ff_cold, and the least gain from 57 to
64 GHz is 12.83 dB at ss_hot.

.. image:: plots/drive_corners.png

Output power and PAE against available input power at tt, ss_hot and ff_cold
(PAE bench, 4 ns a level, so a level can read up to 0.1 dB low), with the
envelope model of each corner dashed. The 1 dB compression point is at -0.5,
0.0 and -0.9 dBm in, and the peak PAE is 26.3% (+4 dBm), 22.9% (+6 dBm) and
27.0% (+4 dBm).

.. image:: plots/wake_tt.png

The wake-up at tt with the sequencer in Icarus (wake bench, en just after a
clock edge). The collector currents are within 5% 1.96 ns after the edge,
fc lasts 15.13 ns, and ready rises as fc falls. vb is within 2 mV at
15.71 ns, a tail set by the reference devices' self-heating
(``doc/bias.rst``).

.. image:: plots/sleep_ff.png

Sleep current at ff and 1.26 V from -20 to 85 C (sleep bench). It rises from
0.43 nA to 27 nA, against the limit of 1 uA at 85 C.

.. image:: plots/mismatch_tt.png

Gain and output over the ten fixed-seed mismatch samples of CI at tt. The gain
is 15.06 to 15.70 dB and the output 13.96 to 14.34 dBm, a mean less three
standard deviations of 14.81 dB and 13.79 dBm.

.. image:: plots/pre_layout.png

The drawn pre-driver, 66.8 by 20.2 um.

.. image:: plots/driver_layout.png

The drawn driver, 132.6 by 22.1 um.

.. image:: plots/bias_layout.png

The drawn bias block, 78.9 by 38.6 um.

.. image:: plots/pu_layout.png

The drawn power unit, 140.4 by 58.5 um.

Operation
---------

In normal operation en is high, fc is low and pd is low. At tt a power-unit
side carries 12.5 mA undriven, the driver 6.4 mA and the pre-driver 3.0 mA,
and the RF supply draws 114.1 mW with 0 dBm in (power bench, CI run of
705db96). The gain moves
1.5 dB from tt to ss_hot, most of it with the npn13G2's fT. With 0 dBm in the
driver and the power units run close to compression, so their DC currents rise
under drive (up to 87% at ff_cold). That is a miss of the project's own row on
the driven current, and it is on the pending list with its analysis
(``doc/ic_shift.rst``).

On the enable edge the sequencer raises fc and lowers pd at once. The charge
source pulls vb up in under 2 ns and lets go below the final value, and the
reference settles the rest. fc then lasts 10 to 15 ns with count tied to 0,
and its release moves vb by under 1.5 mV. The collector currents are within 5%
of their settled values 2.0 to 4.4 ns after the edge. In sleep pd pulls vb and
every base to ground, and the RF supply draws 27 nA at ff_hot.

Crossings
---------

The short benches and the power bench were also run once, outside CI, at
twelve crossings that the five corners leave out (``make crossings``, four
blocks extracted). The passives were crossed against the bipolars at 1.2 V and
27 C and at both ends of the supply and temperature ranges.

At 85 C, slow bipolars with fast passives miss the specification's 12 dB gain
at 60 GHz: 11.58 dB at 1.14 V and 11.71 dB at 1.26 V. Fast passives move every
cap_cmim-tuned resonance up, and the networks put the gain peak at 60 GHz at
ss_hot, so 60 GHz falls on the peak's lower skirt. The miss is open in
``signoff/pending``. Three refits of the networks reached 12 dB there, but
each missed other rows: the drift of base current or vb into 3:1 loads, the
supply with the reference at tt, or the bound on ic_shift
(``doc/failures/gain_crossing_fast_passives.md``).
Every other row that these benches hold (droop, K and delta at every crossing,
the output at slow bipolars, 1.14 V and 85 C) holds. ``doc/verification.rst``
describes the run.

.. include:: crossings_run.rst

Ruggedness
----------

The amplifier was also driven into 3:1 loads (gamma of 0.5 at eight phases)
with 0 dBm in, and with +6 dBm in into the same loads and into 50 ohm, by
``make ruggedness`` (``benches/vswr.sp`` and ``benches/overdrive.sp``, the four
active blocks extracted, the windings, coils and feeds as schematics) on
commit f38113f, and all 85 cases ran. The design notes are in
``doc/ruggedness.rst``.

83 cases met every project row. Two missed the row on vb's drift between the
two windows (at most 0.5 mV): +6 dBm into 150 ohm at tt (0.80 mV) and at
ss_cold (0.54 mV), a thermal tail of the reference devices that the 5.5 ns
spacing does not cover. The peak collector-base voltage is at most 2.84 V
against the 5.1 V vbc_max of the model card SPICE-Parameter HBT-Transistor
(nom.), and the largest DC current of a power-unit device is 11.73 mA (+6 dBm
into 16.7 ohm at ff_cold) against the 12 mA that the collector tab's wiring
carries. The drifts over 5.5 ns are at most 0.018 dB in the output and
0.98 uA in the least base current. At the fast corners a power-unit base
current reverses into the high-impedance loads (down to -9.2 uA at 0 dBm at
ff_hot and -32.1 uA at +6 dBm at ff_cold), while at tt and the slow corners
every base current stays positive. The supply reaches 221 mW and the peak Vce
3.67 V, both at +6 dBm at ff_cold. 66 of the 85 cases leave the card's fitted
Vce range of 0.4 to 2.0 V at the peak or the trough, so their figures are
extrapolations of the model. The least output into a 3:1 load with 0 dBm in
is 10.21 dBm (ss_hot, 16.7 ohm).

In CI the same rows run at ss_hot, ff_hot and ff_cold on the phases 0, 45, 90
and 180 degrees, which bind in this sweep. Overdrive into 50 ohm runs in the
sweep only.

.. include:: ruggedness_sweep.rst

Four-way version
----------------

The four-way version (bilkora4) runs two copies of the two-way's active chain
between an input balun with two secondaries and a four-way combining balun,
for links that need twice the output power. It uses the same four drawn
blocks, unchanged, and the same sequencer. The design is described in the
four-way design page (``doc/four_way.rst``).

::

                           +=[pre]=[interstage]=[driver]=[splitter]=+=[pu a1]=+
    rfin -[inbalun4]=======|                                        \=[pu b1]=|=[balun4]- rfout
                           +=[pre]=[interstage]=[driver]=[splitter]=+=[pu a2]=|
                                                                    \=[pu b2]=+
            [bias] || [bias] <- iref (6 mA at 27 C)     fc, pd from the one sequencer

Its ports are the two-way's (Ports, above), except the reference:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - iref
     - input
     - RF
     - reference current from the bench, proportional to absolute temperature:
       6 mA at 27 C (5.06 mA at -20 C, 7.16 mA at 85 C), off in sleep, and
       at its value by the enable edge; a later reference adds its delay to
       the wake-up. It feeds both bias blocks, whose vb nodes are joined.

The operating conditions are the two-way's.

Results, four-way
~~~~~~~~~~~~~~~~~

These are from ``signoff run signoff/bilkora4.toml`` in CI on a clean clone of
commit 59c2fac, at the five corners with the 6 mA reference, every row on
``bilkora4_core`` with the four drawn blocks extracted and the windings, coils
and feeds as schematics. Every row is the project's own. The stretch rows
gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range
     - Status
     - Netlist
   * - Output at 60 GHz with 0 dBm input, slow, 1.14 V, 85 C
     - at least 13 dBm
     - 15.29 dBm
     - ss_hot
     -
     - met
     - extracted blocks
   * - Output at 60 GHz with 0 dBm input, every corner
     - no limit
     - 17.14 dBm
     - tt
     - 15.29 dBm to 18.2 dBm
     - measured (stretch)
     - extracted blocks
   * - Small-signal gain at 60 GHz
     - at least 12 dB
     - 16.29 dB
     - ss_hot
     - 16.29 dB to 19.6 dB
     - met
     - extracted blocks
   * - Peak gain less the least gain from 57 to 64 GHz
     - at most 3 dB
     - 1.194 dB
     - ss_cold
     - 0.3142 dB to 1.194 dB
     - met
     - extracted blocks
   * - Rollett K, least from 1 to 120 GHz
     - at least 1
     - 6.57
     - ff_cold
     - 6.57 to 11.08
     - met
     - extracted blocks
   * - \|delta\|, greatest from 1 to 120 GHz
     - at most 1
     - 0.9425
     - ss_cold
     - 0.9425 to 0.9425
     - met
     - extracted blocks
   * - Input return loss, least from 57 to 64 GHz
     - at least 10 dB
     - 16.15 dB
     - ff_cold
     - 16.15 dB to 22.06 dB
     - met (stretch)
     - extracted blocks
   * - Active RF-supply power with 0 dBm input
     - at most 240 mW
     - 226.4 mW
     - tt
     -
     - met
     - extracted blocks
   * - Active RF-supply power with 0 dBm input plus the bench reference's power from a 1.2 V bias supply
     - no limit
     - 233.6 mW
     - tt
     -
     - measured (stretch)
     - extracted blocks
   * - Active RF-supply power with 0 dBm input, each mismatch sample
     - no limit
     - 223.5 mW
     - tt sample 1
     - 220.5 mW to 237.9 mW
     - measured (stretch)
     - extracted blocks
   * - RF-supply sleep current, bench reference off
     - at most 1 uA
     - 0.0538 uA
     - ff_hot
     -
     - met
     - extracted blocks
   * - RF-supply sleep current, bench reference off, every corner, so that no chain wakes alone
     - no limit
     - 0.000994 uA
     - tt
     - 0.000159 uA to 0.0538 uA
     - measured (stretch)
     - extracted blocks
   * - Enable edge to every RF collector current within 5% of settled
     - at most 25 ns
     - 3.298 ns
     - ff_hot
     - 1.423 ns to 3.298 ns
     - met
     - extracted blocks
   * - Least DC base current of a power-unit device under drive
     - at least 0 uA
     - 2.793 uA
     - ff_cold
     - 2.793 uA to 26.57 uA
     - met
     - extracted blocks
   * - Output of the last 20-period window less the one before
     - at least -0.05, at most 0.05 dB
     - 0.000586 dB
     - ff_cold
     - -6.96e-05 dB to 0.000586 dB
     - met
     - extracted blocks
   * - Ring-down 1 ns after a kick against its first 0.3 ns, at chain 1's centre taps, each unit's p against n base, its units against each other and the chains against each other
     - at most 0.1
     - 0.000477
     - ff_cold
     - 0.000378 to 0.000477
     - met
     - extracted blocks
   * - Largest shift of a side's DC collector current under drive
     - no limit
     - 42.75 %
     - tt
     - 14.01 % to 92.76 %
     - measured (stretch)
     - extracted blocks
   * - Largest deviation of a side's undriven DC collector current from its tt value scaled with the reference
     - no limit
     - 0.002312 %
     - tt
     - 0.002312 % to 6.479 %
     - measured (stretch)
     - extracted blocks
   * - Peak Vce with 0 dBm input above the model card's fitted 2.0 V or least Vce below its 0.4 V, so the case is an extrapolation (1)
     - no limit
     - 1
     - tt
     - 0 to 1
     - measured (stretch)
     - extracted blocks
   * - Combining efficiency of the four power units at 60 GHz, mean over mismatch
     - no limit
     - 0.9932
     - tt, mean of 10 samples
     -
     - measured (stretch)
     - extracted blocks
   * - Largest less least amplitude of the four power units against their mean at 60 GHz, each mismatch sample
     - no limit
     - 0.817 dB
     - tt sample 1
     - 0.5593 dB to 1.695 dB
     - measured (stretch)
     - extracted blocks
   * - Largest less least phase of the four power units against their mean at 60 GHz, each mismatch sample
     - no limit
     - 5.757 deg
     - tt sample 1
     - 1.912 deg to 13.71 deg
     - measured (stretch)
     - extracted blocks

.. image:: plots/gain_corners_four_way.png

Gain from 1 to 120 GHz at the five corners (sp bench, ``make datasheet`` on
commit 3491e64, active blocks extracted). The gain at 60 GHz is 16.28 dB at
ss_hot and 19.60 dB at ff_cold, and the least gain from 57 to 64 GHz is
15.19 dB at ss_hot.

.. image:: plots/drive_corners_four_way.png

Output power and PAE against available input power at tt, ss_hot and ff_cold
(PAE bench, 4 ns a level, same run). The output at 0 dBm in is 17.14, 15.29
and 18.19 dBm, the 1 dB compression point is at -0.7, +0.2 and -1.2 dBm in,
and the PAE at the sweep's top level of +6 dBm is 27.1%, 23.9% and 27.7%,
still rising. The envelope model is not drawn here, because the four-way's
model is fitted by ``make four-way-sweep`` rather than in CI.

The drive sweep and the envelope model's fit run at every corner by ``make
four-way-sweep`` (``doc/four_way_sweep.rst``, commit 8fa6397, active blocks
extracted). None of its ten runs failed. The sweep's top level is +6 dBm, and
the PAE is still rising there at every corner, so the peak PAE below is the
PAE at +6 dBm and the true peak lies above it. The model's wake-up is its own
figure and is not held to the transistors' (3.31 ns against 1.43 ns at
ss_cold, 1.94 ns against 3.30 ns at ff_hot), as in the two-way.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output at 0 dBm in
     - PAE at +6 dBm
     - Model gain error
     - Model output error at 0 dBm
     - Model supply error at 0 dBm
   * - tt
     - 17.14 dBm
     - 27.1%
     - 0.051 dB
     - -0.020 dB
     - 3.02%
   * - ss_hot
     - 15.29 dBm
     - 23.9%
     - 0.088 dB
     - -0.025 dB
     - 2.12%
   * - ss_cold
     - 16.15 dBm
     - 26.1%
     - 0.092 dB
     - -0.051 dB
     - 2.01%
   * - ff_hot
     - 17.61 dBm
     - 26.6%
     - 0.027 dB
     - +0.003 dB
     - 4.08%
   * - ff_cold
     - 18.19 dBm
     - 27.7%
     - 0.052 dB
     - +0.018 dB
     - 2.78%
