Ruggedness
==========

Bilkora is specified into 50 ohm, but the link's antenna and package present a
mismatch, and the stage ahead of the amplifier can deliver more than 0 dBm. Two
benches drive the amplifier as it is signed off (the four active blocks
extracted, the windings, coils and feeds as their schematics, 50 ohm source
exactly as in the power bench) into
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
     - 1 where the peak Vce is above 2.0 V or the least Vce below 0.4 V,
       else 0

The device currents are read as ``@q.xcore.xpua.xqp1.qnpn13g2[ic]`` and so on,
because the extraction keeps the instance names XQp1 to XQn3. They only split
the side's current: each device gets its share of the feed winding's DC
current, because the model's [ic] reads up to about 1.2% high in deep
saturation (``doc/failures/overdrive_device_probe.md``). The three probes must
add up to the winding's current within 3%, and a case that misses is an
error, so a wrong vector or sign cannot pass as a figure. In the extraction the three devices of a side share their collector
and emitter nets, so their Vce is the same and their Vcb differs only by their
base nodes.

The delivered power takes the sign of the load current as it stands. A
negative power can only mean a swapped current, and it stops the script with
an error.

The model card (SPICE-Parameter HBT-Transistor (nom.)) was fitted for Vce from
0.4 to 2.0 V and states vbc_max of 5.1 V. Its avalanche is the weak-avalanche
form, so no breakdown can be simulated, and a case above 2.0 V or below 0.4 V
at its trough is an extrapolation. The script then prints ``beyond_fit = 1``
and a note for each end that the swing leaves, and the power bench's post
script does the same for the 50 ohm case.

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
drive the power unit hardest and ss_hot has the least gain. They run at the four
phases that bind at those corners in the full sweep: 45 degrees (69 + j65 ohm) gives the peak Vcb and Vce, 90 degrees
(30 + j40 ohm) the least base current, 180 degrees (16.7 ohm) the largest device
current and supply power, and 0 degrees (150 ohm) the largest drifts at the
fast corners. Overdrive into 50 ohm binds none of the rows there (at most
8.4 mA in a device and 2.25 V Vcb, at ff_cold), so it runs in the sweep only,
which keeps CI within its time.

Sweep
-----

``make ruggedness`` runs both benches at the eight phases from 0 to 315 degrees
at the five corners, and the overdrive bench into 50 ohm, 85 runs with the
four drawn blocks extracted. It runs eight at a time (``--jobs``), and
``--benches``, ``--corners`` and ``--phases`` (with -1 for 50 ohm) restrict the
cases. It writes a page of every case (``doc/ruggedness_sweep.rst``) with the
load that the deck printed, each figure, the CPU time of the run and whether
the case met the project rows. A case that fails to simulate or to measure
stays in the table with its reason, and the command then exits non-zero.

Results
-------

``make ruggedness`` last ran on commit f38113f, with all four active blocks
extracted. The page says "with uncommitted changes", and those were edits of
documents and of signoff/pending's text only. Of the 85 cases, 83 met every
project row and two missed overdrive_settled_vb: +6 dBm into 150 ohm (phase 0)
at tt moved vb by 0.80 mV between the two windows, and at ss_cold by
0.54 mV, against 0.5 mV. Neither corner runs in CI, and at the CI corners
the same case reached 0.46 mV at ss_hot. The datasheet's section Ruggedness
has the whole table with its worst cases, and ``doc/ruggedness_sweep.rst`` is
the page that the sweep writes. A run took 59 to 187 s of ngspice analysis
time with eight runs at once on 8 cores, 2.7 CPU hours in all.

The two misses are the reference's own thermal tail. The windows are 5.5 ns
apart, one thermal time constant of the power unit's devices, but ngspice
gives the one-emitter reference devices a time constant of 11.3 ns
(``doc/bias.rst``, section Settling of vb), so more of vb's drift is still to
come after the early window than the spacing assumed. The earlier sweep, on
commit 7832106 with only the power unit drawn, met the row in every case
(largest 0.32 mV). These two cases are recorded here as missed and stay open.
A longer run, with the windows two reference time constants apart, would tell
a slow drift from a settled one, and was not made.

Two figures are worth a note. The largest device current, 11.73 mA at +6 dBm
into 16.7 ohm at ff_cold, leaves 2% to the collector tab's 12 mA. It comes
from the rectification that ``doc/ic_shift.rst`` works out, because the low
load lets the side swing more current at the same voltage. The reversed base
currents at the fast corners (down to -32.1 uA a group at +6 dBm into
30 + j40 ohm at ff_cold) are the avalanche current that the high-impedance
loads draw from the collector swing. They return through the ballasts into
vb, and the largest group's base node moved by at most 16 mV at the fast
corners, so the low base impedance holds. At tt and the slow corners every
base current stays positive. The least Vce, 0.17 V at +6 dBm into
69 + j65 ohm at ff_cold, lies under the card's fitted 0.4 V, as the troughs
of 47 cases do, and 66 of the 85 cases are flagged beyond the fit.

In CI the rows take 24 runs, and the CI run of commit f38113f (README) gave the
same figures as the sweep for those cases. They are placed ahead of the other
project rows in ``signoff/bilkora.toml``, so their long runs start first, and
that run took 15 min 30 s of wall time on 8 cores in all.

Before the reference was changed, the first runs of the benches (commit
bda1a67, reference of one Nx = 2 device at 2 mA) gave the same picture within
a few percent: 10.61 mA at most in a device at ff_hot, -33.2 uA at
30 + j40 ohm, and drifts within 0.015 dB, 0.32 mV and 0.80 uA.
