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

The power units are drawn, and the signed-off figures are from the amplifier
with the power unit extracted (capacitance only, with the drawn wiring's
inductance and resistance folded into the lumped parts) and every other block
as its schematic. Each table below says which netlist it comes from: the
extracted amplifier, the all-schematic amplifier, or the Verilog-A envelope
model (``doc/envelope_model.rst``).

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
       3 mA at 27 C (2.53 mA at -20 C, 3.58 mA at 85 C), off in sleep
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
     - 3 mA at 27 C, proportional to absolute temperature
   * - Clock clk
     - 200 MHz
   * - Source and load
     - 50 ohm, 60 GHz (57 to 64 GHz band)

Results, extracted power unit
-----------------------------

These are from ``signoff run`` in CI on a clean clone of commit 705db96, at
the five corners (tt at 1.2 V and 27 C, ss at 1.14 V and ff at 1.26 V, each at
-20 and 85 C), with the bench reference of 3 mA at 27 C. The README has the
full table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification
     - Worst corner
     - Range over corners
   * - Small-signal gain at 60 GHz
     - at least 12 dB
     - 14.32 dB (ss_hot)
     - 14.32 to 16.89 dB
   * - Gain droop, 57 to 64 GHz
     - at most 3 dB
     - 1.78 dB (ff_hot)
     - 0.91 to 1.78 dB
   * - Rollett K, 1 to 120 GHz
     - above 1
     - 6.51 (ff_cold)
     - 6.51 to 11.01
   * - Output at 0 dBm in
     - at least 10 dBm
     - 12.88 dBm (ss_hot)
     - 12.88 to 14.94 dBm
   * - RF-supply power at 0 dBm in, tt
     - at most 120 mW
     - 114.1 mW
     -
   * - Enable to collector currents within 5%
     - at most 25 ns
     - 3.31 ns (ff_hot)
     - 1.62 to 3.31 ns
   * - Sleep current, ff_hot
     - at most 1 uA
     - 0.027 uA
     -
   * - RF-supply power and the reference's from 1.2 V, tt (project row)
     - at most 120 mW
     - 117.7 mW
     -
   * - RF-supply power over ten mismatch samples, tt (stretch)
     - at most 120 mW
     - 117.1 mW
     - 110.8 to 117.1 mW
   * - Gain over ten mismatch samples, tt
     - at least 12 dB
     - 15.48 dB
     - 15.48 to 16.09 dB
   * - Peak PAE, tt (stretch)
     - at least 10%
     - 24.3%
     -
   * - Input return loss, 57 to 64 GHz (stretch)
     - at least 10 dB
     - 12.34 dB (ff_cold)
     - 12.34 to 13.39 dB

Results, schematic
------------------

These are from ``make schematic`` on commit a9c1c87, with the earlier bench
reference of one device at 2 mA (``signoff sim`` of the
sp, power, pae, wake, sleep, kick and model benches with ``--schematic``, no
mismatch samples), with every block, the power unit too, as its schematic.
The lumped parts were refitted to the extracted power unit, whose wiring adds
about 200 fF, so the schematic amplifier is tuned for a load it does not
have. It has 0.8 to 2.1 dB more gain than the extracted one, runs further into
compression with 0 dBm in, and draws 135.5 mW at tt. That view is not the
one that is signed off, and its misses are listed here for the record.

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification
     - Worst corner
     - Range over corners
   * - Small-signal gain at 60 GHz
     - at least 12 dB
     - 15.07 dB (ss_hot)
     - 15.07 to 18.94 dB
   * - Gain droop, 57 to 64 GHz
     - at most 3 dB
     - 1.30 dB (ff_hot)
     - 0.46 to 1.30 dB
   * - Rollett K, 1 to 120 GHz
     - above 1
     - 5.69 (ff_cold)
     - 5.69 to 9.73
   * - Output at 0 dBm in
     - at least 10 dBm
     - 12.80 dBm (ss_hot)
     - 12.80 to 15.09 dBm
   * - RF-supply power at 0 dBm in, tt
     - at most 120 mW
     - 135.5 mW (missed)
     -
   * - Enable to collector currents within 5%
     - at most 25 ns
     - 4.39 ns (ff_hot)
     - 1.95 to 4.39 ns
   * - Sleep current, ff_hot
     - at most 1 uA
     - 0.027 uA
     -
   * - Least DC base current under drive (project row)
     - at least 0
     - -2.37 uA (ff_cold, missed)
     -
   * - Model's gain against the transistors
     - at most 0.5 dB
     - 0.058 dB (ss_hot)
     - 0.003 to 0.058 dB, tt not run
   * - Peak PAE, tt (stretch)
     - at least 10%
     - not run
     -

At tt the PAE deck, and the model bench's drive sweep built from it, stopped
with "timestep too small" on the final 1 fs step of the +6 dBm run. Moving the
stop time by 0.5 ps lets that run finish, so it is a step-size accident at the
end of the transient rather than a fault of the circuit
(``doc/failures/pae_final_step.md``). Those two figures were not run again.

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
     - 15.81
     - 14.27
     - 15.50
     - 15.91
     - 16.87
   * - Model's gain less the transistors' (dB)
     - at most 0.5
     - 0.024
     - 0.049
     - 0.046
     - 0.018
     - 0.022
   * - Model's output at 0 dBm in (dBm)
     -
     - 14.13
     - 12.81
     - 13.31
     - 14.61
     - 14.98
   * - Output less the transistors' drive sweep (dB)
     -
     - -0.03
     - -0.07
     - -0.10
     - 0.00
     - +0.05
   * - Model's RF-supply current at 0 dBm in (mA)
     -
     - 97.3
     - 89.4
     - 83.7
     - 114.7
     - 107.9
   * - Current against the transistors' drive sweep
     -
     - +2.3%
     - +1.1%
     - +0.7%
     - +3.5%
     - +3.1%
   * - Model's enable to supply current within 5% (ns)
     -
     - 2.44
     - 2.64
     - 3.19
     - 1.95
     - 2.06

The fitted parameters of each corner in ``doc/envelope_model.rst`` are those of the CI run of a9c1c87, with the 2 mA reference.

Plots
-----

Every plot comes from ``make datasheet`` on commit a9c1c87 with the power unit
extracted, and the mismatch plot and the model's curves from the CI run of
that commit. That commit had the earlier bench reference of one device at
2 mA, which set the undriven currents within 1.1% of today's at every corner.
The plots were not drawn again for the reference of three devices at 3 mA.

.. image:: plots/gain_corners.png

Gain from 1 to 120 GHz at the five corners (sp bench). The gain at 60 GHz is
14.30 dB at ss_hot and 16.87 dB at ff_cold, and the least gain from 57 to
64 GHz is 13.60 dB at ss_hot.

.. image:: plots/drive_corners.png

Output power and PAE against available input power at tt, ss_hot and ff_cold
(PAE bench, 4 ns a level, so a level can read up to 0.1 dB low), with the
envelope model of each corner dashed. The 1 dB compression point is at -1.8,
-1.4 and -2.3 dBm in, and the peak PAE is 24.3, 21.1 and 25.3% at +4 dBm.

.. image:: plots/wake_tt.png

The wake-up at tt with the sequencer in Icarus (wake bench, en just after a
clock edge). The collector currents are within 5% 2.47 ns after the edge,
fc lasts 15.11 ns, and ready rises as fc falls. vb is within 2 mV at 9.15 ns.

.. image:: plots/sleep_ff.png

Sleep current at ff and 1.26 V from -20 to 85 C (sleep bench). It rises from
0.48 nA to 27 nA, against the limit of 1 uA at 85 C.

.. image:: plots/mismatch_tt.png

Gain and output over the ten fixed-seed mismatch samples of CI at tt. The gain
is 15.51 to 16.26 dB and the output 13.92 to 14.58 dBm, a mean less three
standard deviations of 15.26 dB and 13.60 dBm.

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

The short benches and the power bench were also run once, outside CI, at the
crossings that the specification's ranges allow (``make crossings``, power
unit extracted). Every row of the specification that these benches judge held.
The crossing of slow bipolars and fast passives binds the gain, with 0.27 dB
to spare. ``doc/verification.rst`` has the rest of the figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Droop (dB)
     - K min
     - Return loss (dB)
     - Output (dBm)
     - Sleep (uA)
   * - ss, 1.26 V, -20 C
     - 15.65
     - 0.94
     - 8.64
     - 12.49
     - 13.71
     - 9.7e-5
   * - ff, 1.14 V, 85 C
     - 15.79
     - 1.79
     - 7.78
     - 12.87
     - 14.13
     - 0.026
   * - fast bipolars, slow passives, 1.2 V, 27 C
     - 19.14
     - 0.77
     - 6.98
     - 11.56
     - 16.02
     - 2.5e-3
   * - slow bipolars, fast passives, 1.2 V, 27 C
     - 12.27
     - 2.10
     - 9.98
     - 14.43
     - 11.36
     - 1.4e-4

Ruggedness
----------

The amplifier was also driven into 3:1 loads (gamma of 0.5 at eight phases)
with 0 dBm in, and with +6 dBm in into the same loads and into 50 ohm, by
``make ruggedness`` (``benches/vswr.sp`` and ``benches/overdrive.sp``, power
unit extracted, every other block as its schematic). The runs were started on
commit 7832106, whose netlists and decks are those of the commit that this
page describes, and all 85 cases ran. The page below was measured again from
those runs after the table gained its summary. The design notes are in
``doc/ruggedness.rst``.

Every case met the project's own rows. The peak collector-base voltage is at
most 2.65 V against the 5.1 V vbc_max of the model card SPICE-Parameter
HBT-Transistor (nom.), and the largest DC current of a power-unit device is
10.95 mA (+6 dBm into 16.7 ohm at ff_cold, 32.8 mA a side) against the 12 mA
that the collector tab's wiring carries. Every case settled, with drifts of at
most 0.013 dB in the output, 0.35 mV in vb and 0.57 uA in the least base
current over 5.5 ns. At the fast corners a power-unit base current reverses
into the high-impedance loads (down to -10.0 uA at 0 dBm and -32.7 uA at
+6 dBm, both at ff_hot), while at tt and the slow corners every base current
stays positive. The supply reaches 207 mW and the peak Vce 3.49 V, both at
+6 dBm into 3:1 at ff_cold. 66 of the 85 cases have a peak Vce above the card's
fitted 2.0 V, so their figures are extrapolations of the model. The least
output into a 3:1 load with 0 dBm in is 10.49 dBm (ss_hot, 19.2 + j18.1 ohm).

In CI the same rows run at ss_hot, ff_hot and ff_cold on the phases 0, 45, 90
and 180 degrees, which bind in this sweep. Overdrive into 50 ohm runs in the
sweep only.

.. include:: ruggedness_sweep.rst
