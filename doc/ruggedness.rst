Ruggedness
==========

Bilkora is specified into 50 ohm, but the link's antenna and package present a
mismatch, and the stage ahead of the amplifier can deliver more than 0 dBm. Two
benches drive the amplifier as it is signed off (power unit extracted, every
other block as its schematic, 50 ohm source exactly as in the power bench) into
loads of VSWR 3:1 (gamma of magnitude 0.5), and report what limits the power
unit there: the peak voltages across its devices, their DC currents, and the
base currents that a mismatched load can reverse.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Drive, available from 50 ohm
     - Load
   * - ``benches/vswr.sp``
     - 0 dBm
     - 3:1 at the phase ``phase``
   * - ``benches/overdrive.sp``
     - +6 dBm
     - 3:1 at the phase ``phase``, or 50 ohm with ``phase=-1``

Each deck is the power bench with another load and a longer run. Its reference
source (``biref``) must stay exactly the power bench's line, because a change of
the reference current is made in every bench at once. ``phase`` is the angle
of gamma in degrees. The load is a resistor in series with an inductor for a
phase between 0 and 180 degrees and with a capacitor between 180 and 360
degrees, sized for the impedance at 60 GHz, so the harmonics see what a series
R-L or R-C gives them. A negative phase sets gamma to zero, which leaves the
matched 50 ohm resistor and changes nothing else in the deck. Both reactive
elements stay in every deck, and the one that a phase does not need becomes a
1 fH inductor or a 2.65 nF capacitor, each at most 1 mohm at 60 GHz. The series
capacitor opens the load at DC, which changes nothing, because the balun's
secondary already ties rfout to ground.

.. list-table:: Loads at 60 GHz
   :header-rows: 1

   * - Phase (deg)
     - Z (ohm)
     - R (ohm)
     - L or C
   * - 0
     - 150
     - 150
     - none
   * - 45
     - 69.07 + j65.12
     - 69.07
     - 172.7 pH
   * - 90
     - 30.00 + j40.00
     - 30.00
     - 106.1 pH
   * - 135
     - 19.16 + j18.07
     - 19.16
     - 47.9 pH
   * - 180
     - 16.67
     - 16.67
     - none
   * - 225
     - 19.16 - j18.07
     - 19.16
     - 146.8 fF
   * - 270
     - 30.00 - j40.00
     - 30.00
     - 66.3 fF
   * - 315
     - 69.07 - j65.12
     - 69.07
     - 40.7 fF
   * - -1
     - 50
     - 50
     - none

Windows and settling
--------------------

The npn13G2's self-heating has a thermal time constant (Rth Cth) of 5.5 ns, and
a mismatched or overdriven case dissipates more than the 50 ohm case, so the
8 ns run of the power bench is not known to be settled here. We
therefore judge settling between two windows of 20 periods that lie at least
one time constant apart. The run goes to 14.5 ns, the early window ends at
8.65 ns and the late one starts at 14.17 ns, 5.52 ns later. The deck writes only
what the windows need: ``rugged_early.txt`` holds the output, vb and the base
nodes from 8.2 to 8.65 ns, ``rugged.txt`` holds every waveform of the figures
from 14.15 ns, and ``rugged_op.txt`` holds the undriven operating point. Every
figure other than the drifts comes from the late window.

If a drift is one exponential of that time constant, the part still to come
after the late window is at most exp(-1)/(1 - exp(-1)) = 0.58 of the drift
between the windows. The bounds follow from what that remainder may do.

.. list-table::
   :header-rows: 1

   * - Drift, late window less early
     - Bound
     - Why
   * - Output
     - within 0.05 dB
     - as the power bench's settling row; the output is quoted to 0.1 dB
   * - vb
     - within 0.5 mV
     - at most 0.3 mV still to come, which moves a collector current by less
       than 1.4% (VT is 21.8 mV at -20 C) against the 12 mA row
   * - Least DC base current of a group
     - within 1 uA
     - at most 0.6 uA still to come, small against the tens of microamperes
       that the figure reports

Figures
-------

``benches/rugged_post.py`` prints these figures for each case, with each
group's and each device's own values beside the worst. It reads its waveforms
and takes its DFT with the helpers of ``benches/output_post.py``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``ib_min_ua``
     - least DC base current of the twelve power-unit groups, from the drop
       across each ballast and the replica ballast, as in the power bench
   * - ``base_shift_mv``
     - largest shift of a group's DC base node (``v(xcore.xpua.bp1)`` and the
       others) from the undriven operating point, with ``vb_shift_mv`` for vb
   * - ``vce_peak_v``, ``vcb_peak_v``
     - peak collector-emitter and collector-base voltage of the twelve devices
       (``vce_pua_p1_v`` and so on for each)
   * - ``ic_max_ma``
     - largest DC collector current of a device (``ic_pua_p1_ma`` and so on)
   * - ``prf_mw``
     - RF-supply power
   * - ``pout_dbm``
     - 60 GHz power delivered into the load, 0.5 Re(V I*) of the fundamentals
       of the load's voltage and current
   * - ``settle_db``, ``settle_vb_mv``, ``settle_ib_ua``
     - the three drifts above
   * - ``beyond_fit``
     - 1 where the peak Vce is above 2.0 V, else 0

The device currents are read as ``@q.xcore.xpua.xqp1.qnpn13g2[ic]`` and so on,
because the extraction keeps the instance names XQp1 to XQn3. Each side's
three currents must add up to its feed winding's DC current within 1%, and a
case that misses is an error, so a wrong vector or sign cannot pass as a
figure. In the extraction the three devices of a side share their collector
and emitter nets, so their Vce is the same and their Vcb differs only by their
base nodes.

The delivered power takes the sign of the load current as it stands. A
negative power can only mean a swapped current, and it stops the script with
an error.

The model card (SPICE-Parameter HBT-Transistor (nom.)) was fitted for Vce from
0.4 to 2.0 V and states vbc_max of 5.1 V. Its avalanche is the weak-avalanche
form, so no breakdown can be simulated and a case above 2.0 V is an
extrapolation. The script then prints ``beyond_fit = 1`` and a note that says
so. The swing can also take Vce under the fitted 0.4 V at its trough, which
``vce_least_v`` shows and ``beyond_fit`` does not flag.

Rows
----

.. list-table::
   :header-rows: 1

   * - Rows (vswr\_ and overdrive\_)
     - Figure
     - Limit
     - Source of the limit
   * - ``vcb``
     - ``vcb_peak_v``
     - at most 5.1 V
     - vbc_max of the model card SPICE-Parameter HBT-Transistor (nom.)
   * - ``device_current``
     - ``ic_max_ma``
     - at most 12 mA
     - electromigration limit of a device's collector tab (Power unit layout,
       Electromigration)
   * - ``settled``, ``settled_vb``, ``settled_base``
     - the drifts
     - as above
     - the settling of each case
   * - ``base_current``, ``base_shift``, ``vce``, ``supply``, ``output``,
       ``beyond_fit``
     - as named
     - none (stretch)
     - measured for the datasheet

The project rows hold at ss_hot, ff_hot and ff_cold, because the fast corners
drive the power unit hardest and ss_hot has the least gain. They run at four
phases, 45, 90, 135 and 180 degrees, and the overdrive rows at 50 ohm too.
Those four phases stand in until the full sweep shows which four bind.

Sweep
-----

``make ruggedness`` runs both benches at the eight phases from 0 to 315 degrees
at the five corners, and the overdrive bench into 50 ohm, 85 runs with the
drawn power unit extracted. It runs eight at a time (``--jobs``), and
``--benches``, ``--corners`` and ``--phases`` (with -1 for 50 ohm) restrict the
cases. It writes a page of every case (``doc/ruggedness_sweep.rst``) with the
load that the deck printed, each figure, the CPU time of the run and whether
the case met the project rows. A case that fails to simulate or to measure
stays in the table with its reason, and the command then exits non-zero. No
full sweep has been recorded yet.

First runs
----------

These are the only cases run so far, all on commit bda1a67 with the drawn power
unit extracted. ``signoff sim`` ran the VSWR bench at ff_cold and the overdrive
bench at ff_hot on the rows' four phases (and 50 ohm), and ``python3 -m
bilkora.ruggedness --corners ss_hot --phases 270,-1 --jobs 4`` ran both benches
at ss_hot. Every project row was met in these runs. The drifts stayed within
0.015 dB, 0.32 mV and 0.80 uA, the last at 0 dBm into 69 + j65 ohm at ff_cold.
CPU is ngspice's analysis time on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Phase (deg)
     - Least base current (uA)
     - Largest base shift (mV)
     - Peak Vce (V)
     - Peak Vcb (V)
     - Largest device current (mA)
     - RF supply (mW)
     - Output (dBm)
     - CPU (s)
   * - VSWR
     - ff_cold
     - 45
     - -8.1
     - 3.8
     - 2.77
     - 1.92
     - 5.98
     - 120.7
     - 12.42
     - 183
   * - VSWR
     - ff_cold
     - 90
     - -7.8
     - 3.8
     - 2.74
     - 1.88
     - 7.37
     - 140.9
     - 12.22
     - 175
   * - VSWR
     - ff_cold
     - 135
     - -2.2
     - 1.5
     - 2.60
     - 1.75
     - 8.58
     - 158.0
     - 12.70
     - 185
   * - VSWR
     - ff_cold
     - 180
     - 6.2
     - 1.8
     - 2.33
     - 1.52
     - 9.24
     - 166.9
     - 13.73
     - 193
   * - VSWR
     - ss_hot
     - 270
     - 32.6
     - 8.6
     - 1.61
     - 0.84
     - 5.83
     - 105.0
     - 11.89
     - 280
   * - VSWR
     - ss_hot
     - 50 ohm
     - 27.5
     - 5.6
     - 1.85
     - 1.14
     - 5.27
     - 98.8
     - 12.81
     - 265
   * - overdrive
     - ff_hot
     - 45
     - -21.6
     - 9.0
     - 3.30
     - 2.54
     - 7.46
     - 161.9
     - 13.97
     - 262
   * - overdrive
     - ff_hot
     - 90
     - -33.2
     - 14.2
     - 3.22
     - 2.45
     - 9.05
     - 186.0
     - 13.75
     - 235
   * - overdrive
     - ff_hot
     - 135
     - -14.8
     - 6.6
     - 3.00
     - 2.24
     - 10.24
     - 201.2
     - 14.14
     - 248
   * - overdrive
     - ff_hot
     - 180
     - 16.3
     - 7.2
     - 2.60
     - 1.91
     - 10.61
     - 202.4
     - 14.98
     - 235
   * - overdrive
     - ff_hot
     - 50 ohm
     - 10.6
     - 4.6
     - 2.86
     - 2.17
     - 8.24
     - 169.8
     - 16.46
     - 258
   * - overdrive
     - ss_hot
     - 270
     - 38.8
     - 24.8
     - 1.74
     - 0.94
     - 6.37
     - 116.6
     - 13.18
     - 396
   * - overdrive
     - ss_hot
     - 50 ohm
     - 37.4
     - 22.4
     - 2.01
     - 1.37
     - 5.53
     - 107.1
     - 14.12
     - 364

Every case run at the fast corners lies beyond the model card's fitted Vce, and
so does +6 dBm into 50 ohm at ss_hot (2.01 V). The largest device current, 10.61 mA
(31.8 mA a side), came at +6 dBm into 16.7 ohm at ff_hot, which leaves 12% to
the collector tab's limit. Base currents reverse at 0 dBm at ff_cold from 45 to
135 degrees, and at +6 dBm at ff_hot down to -33.2 uA into 30 + j40 ohm, while
at ss_hot every base current stays above 27 uA. At 0 dBm into 50 ohm at ss_hot
the bench gives 12.81 dBm, the power bench's figure for the same corner, which
cross-checks the delivered power read from the load's voltage and current.

In CI the rows add 27 runs of 3 to 7 CPU minutes each, about two CPU hours in
all, or roughly 15 minutes on 8 cores.
