Output stage
============

The output stage is two identical power units (``pu``) whose collectors drive
the two primaries of a parallel combining balun (``balun``). Each power unit is
a differential common-emitter pair. A side is three npn13G2 of Nx = 4 (IHP's
PCell, ``doc/layout.rst``), so 12 emitters carry the 12.4 mA of a side at tt at
about 1 mA an emitter, the density of margin attempt 1 (``doc/margin.rst``).
Every device has its own rppd base ballast, bypassed by a cap_cmim, and the two
emitter nodes of a unit leave the block so that the emitter coils (22.4 pH
lumped plus 1.6 pH drawn, at or above the stability search's least value) can
sit in ``bilkora_core`` with the other coils. The unit is drawn, and every
bench of the amplifier simulates it extracted. The sizing figures on this page
are from the schematic unless a run says otherwise.

The first cut had four devices a side (32 emitters at 16 mA) and 30 pH coils.
It gave too little gain (see ``doc/failures/power_unit_gain.md``), and the
characterisation tables further down were taken on that first cut. They were
not re-run on the present unit, and they are kept because they show how the
coil sets the gain. The whole amplifier's figures are in the datasheet.

Power unit
----------

.. list-table:: Power unit sizes
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - Devices
     - 3 npn13G2 Nx = 4 a side
     - 12 emitters at 1 mA: fT at ss_hot is 230 GHz against 184 GHz at
       0.5 mA, and the device capacitance for the same current halves. The
       knee at ss_hot rises from 0.16 to 0.21 V (``tables/knee_ss_hot.csv``),
       within the ohmic allowance of 0.2 V of the plan. Earlier units had 32
       and 24 emitters at 0.5 mA (first cut, with Nx = 8 devices), and the
       first drawing repeated the kit's one-emitter cell, whose wiring cost
       1.2 to 1.8 dB after extraction.
   * - Ballast, one a device
     - rppd w = 2.5 um, l = 0.5 um (80 ohm at tt, 86 ohm at ss_cold)
     - The base resistance must stay under 100 ohm so that breakdown stays
       near BVcer.
   * - Ballast bypass, one a device
     - cap_cmim 20 x 20 um (0.6 pF, 4 ohm at 60 GHz)
     - The RF skips the ballast, so it costs no gain.
   * - Sleep switch
     - sg13_lv_nmos w = 1 um, l = 0.13 um, one a side
     - It only sinks leakage in sleep, and its junction loads the base at
       60 GHz, so it is kept at minimum width.

The switch pulls the common base node of a side to ground, and the bases follow
through their ballasts, because no current flows in sleep.

Knee and load line
------------------

The knee was read from a DC sweep of Ic against Vce of one Nx = 8 device at
ss_hot, with self-heating off and the device held at 93 C (85 C plus the 8 K
that the 4 to 5 mW of a device raises it under drive). A DC sweep with
self-heating on reads a knee of about 0.5 V, but that is the device heating as
Vce rises, which the 16.7 ps period of the RF does not follow.

.. list-table:: Knee at ss_hot (Vce where Ic falls to 90% of its value at 1.2 V)
   :header-rows: 1

   * - Ic of a device
     - Current an emitter
     - Knee
   * - 4.35 mA
     - 0.54 mA
     - 0.15 V
   * - 7.0 mA
     - 0.87 mA
     - 0.19 V
   * - 8.0 mA
     - 1.0 mA
     - 0.21 V

At the design point a side peaks at about 7 mA a device, so the knee is 0.2 V.
The DC drops of the emitter coil and the balun half-winding add about 11 mV.
At ss_hot that leaves about 0.9 V of swing a side below the 1.14 V supply,
against the 0.63 V that the 100 ohm differential load line needs for 8 mW a
unit. We kept the 100 ohm load line, because the spare headroom is what holds
the peak Vce near 2 V at ff_hot. The output stage is limited by its gain at
the specification's output level, not by its swing.

Balun
-----

Each primary is two half-windings of 48 pH from the vcc centre tap, coupled to
its own 153 pH secondary with k = 0.75 (0.605 from each half, 0.3 between the
halves). The two secondaries run from rfout to ground in parallel, so each sees
100 ohm when both units drive equal currents, and rfout is DC-grounded. The
windings use the skin-effect ladder of the coil model with a Q of 12 at
60 GHz. A 16 fF cap_cmim across each primary and 56 fF on rfout tune the
network for the 12-emitter unit (14 and 48 fF for the earlier 24-emitter
unit, on which the table below was taken), and a 1.35 pF cap_cmim with 10 ohm
of rppd in series bypasses the centre tap.

Every half-winding is drawn from the centre tap outward, so
``i(l.xcore.xbalun.lap1)`` and its three siblings read the collector currents
with a positive sign. The K elements of the first halves are negative to keep
the windings series-aiding.

.. list-table:: Balun alone, both primaries driven, 30 fF differential on each
   primary for the unit's output capacitance
   :header-rows: 1

   * - Corner
     - Frequency
     - Impedance of a primary
     - Loss
   * - tt
     - 57 / 60.5 / 64 GHz
     - 96+20j / 97-3j / 88-22j ohm
     - 0.93 / 0.87 / 0.84 dB
   * - ss_hot
     - 57 / 60.5 / 64 GHz
     - 95+9j / 91-13j / 80-27j ohm
     - 0.92 / 0.87 / 0.84 dB
   * - ff_cold
     - 57 / 60.5 / 64 GHz
     - 94+30j / 101+8j / 96-14j ohm
     - 0.94 / 0.88 / 0.84 dB

Output stage on its own
-----------------------

These figures come from a characterisation deck that is not kept in the
project: both power units with the balun on 50 ohm, emitter coils of 30 pH
(``coil``), the base bias from an ideal copy of a mirror reference, and an
ideal differential sine drive behind 5 ohm a side. The input impedance is
differential, for one unit at 60 GHz, and the drive is what one unit takes.

.. list-table:: First cut (32 emitters a side) with an ideal drive, emitter coils of 30 pH
   :header-rows: 1

   * - Corner
     - Input impedance, small signal
     - Gain into rfout, small signal
     - Drive for 11 dBm at rfout
     - Peak Vce at 11 dBm
   * - tt
     - 20.7-2.2j ohm
     - 4.4 dB
     - 3.7 dBm, 0.32 V peak
     - 1.76 V
   * - ss_hot
     - 21.8+0.3j ohm
     - 3.6 dB
     - 4.5 dBm, 0.36 V peak
     - 1.66 V
   * - ff_hot
     - 19.8-5.3j ohm
     - 4.9 dB
     - 3.1 dBm, 0.30 V peak
     - 1.87 V

The gain counts both units' input power. The input impedance moves by under
0.5 ohm between small signal and the drive for 13 dBm, so the splitter can be
designed on the small-signal value. The emitter coil sets the gain and the
input impedance together.

.. list-table:: Effect of the emitter coil at ss_hot, first cut
   :header-rows: 1

   * - Emitter coil
     - Input impedance
     - Gain into rfout
   * - 20 pH
     - 16.6-1.2j ohm
     - 4.4 dB
   * - 30 pH
     - 21.8+0.3j ohm
     - 3.6 dB
   * - 40 pH
     - 26.9+1.0j ohm
     - 3.0 dB
   * - 60 pH
     - 36.0+0.7j ohm
     - 2.1 dB

The gain is well below the 8 dB that a stage was budgeted. With the coil's
impedance an order above 1/gm, the collector swing lags the base by close to
90 degrees, and Cbc then feeds back a real current that loads the input. A
variant with 24 emitters a side gained 0.8 to 1.1 dB, and is the present
unit. Cross-coupled neutralisation capacitors of 20 to 40 fF gained 0.6 to
1.1 dB at 40 pH. They are not in the netlist, because they change the stage
that the stability search condenses.

Breakdown
---------

Avalanche current leaves the base, so the net base current of a device falls
as the peak Vce rises, fastest at ff_hot. With the ideal drive and mirror copy
at ff_hot, the least base current under drive was 1.5 uA at a peak Vce of
2.01 V and -1.0 uA at 2.34 V. With the amplifier's own bias (power bench,
ff_hot) it was still 3.2 uA at 2.50 V. The two bias networks differ, and we
have not yet traced which part of the difference matters. The power bench's
``ib_min_ua`` is the check at every corner, and a drive that pushes the peak
Vce past about 2.3 V leaves little margin.

Those figures are from the first cut. With the unit of margin attempt 1
(12 emitters a side at 1 mA, power bench, five corners, schematic) the least
base current is 2.9 uA at ff_cold, against 6.9 uA at ff_cold for the
24-emitter one-emitter unit before it, and the peak Vce over the corners is
1.81 to 2.46 V (2.46 V at ff_cold, 2.31 V at ff_hot). The row holds, but with
less margin, because the driven collector current at ff_cold rises to 19 mA a
side and the avalanche current grows with it. With the drawn Nx = 4 unit
extracted and the networks refitted, the least base current is 2.65 uA at
ff_cold and the peak Vce 1.85 to 2.44 V over the corners (power bench, five
corners, CI run of commit 9e99ff9 with the power unit extracted).

Benches
-------

``benches/power.sp`` runs the whole amplifier at 0 dBm available from 50 ohm
and ``benches/pae.sp`` at -10, -4, 0, 3 and 6 dBm. Both hold fc and pd low
through 200 ohm, feed iref from the bench reference proportional to absolute
temperature (3 mA at 27 C), and write their waveforms for
``benches/output_post.py``, which prints the figures. The power bench also
reads the reference's current in a 0 V source, for the row that counts the
reference's power with the RF supply's.

The power bench runs 8 ns from the operating point and keeps only the last
0.8 ns. Over the first 2 ns the output still rose by 0.01 dB every 20 periods
as the devices warmed, and the 8 ns run ends 0.1 dB higher. The post script
compares the output power of the last two windows of 20 periods
(``settle_db``) and takes every other figure from the last window. The
undriven collector currents and the ballast resistance come from an operating
point taken before the transient. The base current of a device is the mean
drop across its ballast divided by the resistance of a replica rppd of the same
size, fed 20 uA in the bench. The PAE bench runs 4 ns a level to save time, so
its levels can read up to 0.1 dB low.

.. list-table:: Figures of the post script
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``pout_dbm``
     - Power into the 50 ohm load, last window
   * - ``settle_db``
     - Last window's output less the one before, in dB
   * - ``prf_mw``
     - Mean power from vcc, last window
   * - ``vce_peak_v``
     - Largest collector-emitter voltage of any power-unit side
   * - ``ic_<side>_ma``, ``ic0_<side>_ma``
     - DC collector current of a side driven and at the operating point, for
       pua_p, pua_n, pub_p, pub_n, drv_p, drv_n, pre_p and pre_n
   * - ``ic_shift_pct``
     - Largest change of a side's collector current under drive, in percent
   * - ``ib_<unit>_<side><k>_ua``, ``ib_min_ua``
     - Mean base current of each power-unit device, and the least of them
   * - ``pout_<level>_dbm``, ``pae_<level>_pct``, ``peak_pct``
     - PAE bench: output and PAE at each level (m10 for -10 dBm), and the peak

The bench probes nets of ``bilkora_core`` by name: the power-unit inputs
``ap``, ``an``, ``bp`` and ``bn``, collectors ``oap`` to ``obn``, emitters
``eap`` to ``ebn`` and the base nodes inside ``xpua`` and ``xpub``. A change
of those names must be made in the benches and the post script too.
