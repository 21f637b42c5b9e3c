Bilkora datasheet
=================

Bilkora is a 60 GHz power amplifier hard macro on IHP SG13G2. A 50 ohm
single-ended input is split by an input balun and amplified by three
degenerated differential common-emitter stages of npn13G2: a pre-driver, a
driver and two power units in parallel. A two-way parallel combining balun sums
the power units into a single-ended 50 ohm output. A single-Vbe mirror, fed
from the bench with a reference proportional to absolute temperature (2 mA at
27 C), biases every base through the centre taps of the windings, and a
SystemVerilog sequencer fast-charges it on the enable edge.

The power units are drawn, and every figure on this page is from the amplifier
with the power unit extracted (capacitance only, with the drawn wiring's
inductance and resistance folded into the lumped parts) and every other block
as its schematic, unless it says otherwise. The envelope model is not built
yet, so no figure is from the model.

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
       2 mA at 27 C (1.69 mA at -20 C, 2.39 mA at 85 C), off in sleep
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

Main figures
------------

The README's table is the full set from the latest CI run (``signoff run`` on
a clean clone of commit 9e99ff9). The short list below is from the same run
(five corners: tt at 1.2 V and 27 C, ss at 1.14 V and ff at 1.26 V, each at
-20 and 85 C).

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification
     - Worst corner
     - Range over corners
   * - Small-signal gain at 60 GHz
     - at least 12 dB
     - 14.30 dB (ss_hot)
     - 14.30 to 16.87 dB
   * - Gain droop, 57 to 64 GHz
     - at most 3 dB
     - 1.78 dB (ff_hot)
     - 0.91 to 1.78 dB
   * - Rollett K, 1 to 120 GHz
     - above 1
     - 6.51 (ff_cold)
     - 6.51 to 11.02
   * - Output at 0 dBm in
     - at least 10 dBm
     - 12.81 dBm (ss_hot)
     - 12.81 to 14.92 dBm
   * - RF-supply power at 0 dBm in, tt
     - at most 120 mW
     - 113.0 mW
     -
   * - Enable to collector currents within 5%
     - at most 25 ns
     - 4.41 ns (ff_hot)
     - 2.00 to 4.41 ns
   * - Sleep current, ff_hot
     - at most 1 uA
     - 0.027 uA
     -
   * - Peak PAE, tt (stretch)
     - at least 10%
     - 24.2%
     -
   * - Input return loss, 57 to 64 GHz (stretch)
     - at least 10 dB
     - 12.34 dB (ff_cold)
     - 12.34 to 13.38 dB

.. image:: plots/gain_corners.png

.. image:: plots/drive_tt.png

Both plots come from ``make datasheet`` with the power unit extracted: the sp
bench at the five corners, and the PAE bench at tt (4 ns a level, so a level
can read up to 0.1 dB low).

Operation
---------

In normal operation en is high, fc is low and pd is low. At tt a power-unit
side carries 12.4 mA undriven, the driver 6.3 mA and the pre-driver 3.0 mA,
and the RF supply draws 113 mW with 0 dBm in (power bench). The gain moves
1.5 dB from tt to ss_hot, most of it with the npn13G2's fT. With 0 dBm in the
driver and the power units run close to compression, so their DC currents rise
under drive (up to 88% at ff_cold). That is a miss of the project's own row on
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
