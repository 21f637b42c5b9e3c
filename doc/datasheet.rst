Bilkora datasheet
=================

Bilkora is a 60 GHz power amplifier hard macro on IHP SG13G2. A 50 ohm
single-ended input is split by an input balun and amplified by three
degenerated differential common-emitter stages of npn13G2: a pre-driver, a
driver and two power units in parallel. A two-way parallel combining balun sums
the power units into a single-ended 50 ohm output. A single-Vbe mirror, fed
2 mA from the bench, biases every base through the centre taps of the windings,
and a SystemVerilog sequencer fast-charges it on the enable edge.

Every figure on this page is from the schematic. The drawn and extracted power
unit is not built yet, so no figure is from an extracted layout.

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
     - 2 mA reference from the bench, off in sleep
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

The README's table is the full set from the latest ``signoff run``. The
short list below is from the same run (schematic, five corners: tt at 1.2 V
and 27 C, ss at 1.14 V and ff at 1.26 V, each at -20 and 85 C).

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification
     - Worst corner
     - Range over corners
   * - Small-signal gain at 60 GHz
     - at least 12 dB
     - 12.76 dB (ss_hot)
     - 12.76 to 17.96 dB
   * - Gain droop, 57 to 64 GHz
     - at most 3 dB
     - 1.52 dB (ss_cold)
     - 0.45 to 1.52 dB
   * - Rollett K, 1 to 120 GHz
     - above 1
     - 2.65 (ff_cold)
     - 2.65 to 4.57
   * - Output at 0 dBm in
     - at least 10 dBm
     - 12.07 dBm (ss_hot)
     - 12.07 to 16.73 dBm
   * - RF-supply power at 0 dBm in, tt
     - at most 120 mW
     - 118.5 mW
     -
   * - Enable to collector currents within 5%
     - at most 25 ns
     - 3.80 ns (ff_cold)
     - 1.34 to 3.80 ns
   * - Sleep current, ff_hot
     - at most 1 uA
     - 0.027 uA
     -
   * - Peak PAE, tt (stretch)
     - at least 10%
     - 33.7%
     -
   * - Input return loss, 57 to 64 GHz (stretch)
     - at least 10 dB
     - 8.0 dB (ff_cold), missed
     - 8.0 to 16.0 dB

.. image:: plots/gain_corners.png

.. image:: plots/drive_tt.png

The gain plot comes from ``make datasheet``, which runs the sp bench at the
five corners. The drive plot comes from the same command, which runs the PAE
bench at tt (4 ns a level, so a level can read up to 0.1 dB low).

Operation
---------

In normal operation en is high, fc is low and pd is low, and the amplifier
the collectors draw 72 mA at tt with no drive, and the RF supply 99 mA with
0 dBm in (power bench). The
gain is set by the windings and the emitter coils and moves about 3.5 dB from
tt to ss_hot, mostly with the npn13G2's fT (350 GHz at tt against 262 GHz at
ss_hot). With 0 dBm in, the driver and the power units run in compression, so
their DC currents rise under drive (up to 64% at ff_cold). That is a miss of
the project's own row on the driven current, and it is on the pending list.

On the enable edge the sequencer raises fc and lowers pd at once. The charge
source pulls vb up in under 2 ns and lets go 60 to 110 mV below the final
value, and the reference settles the rest. fc then lasts 10 to 15 ns with
count tied to 0, and its release moves vb by under 0.7 mV. In sleep pd pulls
vb and every base to ground, and the RF supply draws 27 nA at ff_hot.

Crossings
---------

The short benches were also run once, outside CI, at the crossings that the
specification's ranges allow (``make crossings``, schematic). Every figure
held.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Droop (dB)
     - K min
     - Return loss (dB)
     - Kick decay
     - Sleep (uA)
   * - ss, 1.26 V, -20 C
     - 14.73
     - 1.49
     - 3.58
     - 14.3
     - 0.0009
     - 0.0001
   * - ff, 1.14 V, 85 C
     - 16.55
     - 0.48
     - 3.01
     - 9.1
     - 0.0008
     - 0.026
   * - fast bipolars, slow passives, 1.2 V, 27 C
     - 18.03
     - 1.23
     - 2.39
     - 11.2
     - 0.0009
     - 0.0025
   * - slow bipolars, fast passives, 1.2 V, 27 C
     - 13.15
     - 0.58
     - 4.28
     - 12.9
     - 0.0009
     - 0.0001
