Verification
============

Every figure of the amplifier comes from a plain ngspice deck in ``benches/``,
run by ``signoff`` at the five corners, with a short post script where a deck
writes waveforms instead of printing its figures. The sections below were
written when each bench was repaired, on the netlists of commit 13a2a72 with
the power unit as a schematic, and their figures are from those runs unless
they say otherwise. Since then all four active blocks have been drawn, and
every bench simulates them extracted, and the bench reference is three devices
at 3 mA (``doc/bias.rst``). The CI run of commit f38113f (README) gave these
figures for the same rows, with the four blocks extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
   * - ``amplitude_imbalance``, standard deviation over ten samples at tt
     - 0.49 dB
   * - ``phase_imbalance``, standard deviation over ten samples at tt
     - 2.22 deg
   * - ``combining_efficiency``, mean over ten samples at tt
     - 0.99886
   * - ``pout_mismatch``, mean less three standard deviations at tt
     - 13.79 dBm
   * - ``active_mismatch``, every sample at tt
     - 111.6 to 118.2 mW (met, stretch)
   * - ``active_reference``, tt
     - 116.9 mW
   * - ``wake_mismatch``, every sample at tt
     - 1.92 to 2.08 ns
   * - ``kick_decay``, five corners
     - at most 0.00062 (ff_cold)
   * - ``mirror``, five corners
     - at most 6.46% (ss_hot)
   * - ``op_gap``, five corners
     - at most 0.023% (ff_cold)

Output power at 60 GHz
----------------------

The power and PAE benches write ``v(rfout)`` over the last two windows of 20
periods, and ``benches/output_post.py`` takes the 60 GHz component of each
window by a DFT over exactly those periods. A window that does not hold a whole
number of periods is refused, because leakage from a broken period would move
the fundamental. The output power is that component alone, so harmonics are
left out. The mean of ``v(rfout)^2/50`` that came before counted them.

At 0 dBm in the two readings are still close. The power bench at tt gave
14.366 dBm as the fundamental against 14.368 dBm as the total (power bench, tt,
schematic). The gap grows with drive, and at 6 dBm in it is 0.010 dB (16.672
against 16.682 dBm, PAE bench, tt, schematic), where the PAE bench's peak is
29.5%.

Mismatch arms
-------------

Each power unit drives the balun as a transconductor into a load that both
units share, so the mm bench takes each arm as that unit's differential RF
collector current. It is read in the balun's primary half-windings, which run
from vcc into the collectors, so an arm is ``i(lap1) - i(lap2)`` for unit a and
``i(lbp1) - i(lbp2)`` for unit b. The collector voltages are a poor measure,
because the shared secondary load ties each unit's voltage to the other's, and
a unit that delivers less current still sees nearly the same swing. The bench
also writes the voltage arms (``arms_voltage.dat``) for comparison.
``benches/mm_post.py`` scales each current by 50 ohm so that the Touchstone
files hold plain ratios, which changes neither the imbalance nor the
efficiency.

.. list-table:: Ten mismatch samples at 60 GHz (mm bench, tt, schematic, ``--samples 10``)
   :header-rows: 1

   * - Figure
     - Collector currents (arms now)
     - Collector voltages (arms before)
   * - Amplitude imbalance, standard deviation
     - 0.218 dB
     - 0.105 dB
   * - Phase imbalance, standard deviation
     - 0.724 deg
     - 0.100 deg
   * - Amplitude imbalance, range
     - -0.423 to 0.270 dB
     - -0.201 to 0.130 dB
   * - Phase imbalance, range
     - -0.932 to 1.355 deg
     - -0.138 to 0.202 deg
   * - Combining efficiency, mean
     - 0.99980
     - 0.99996

The voltages understate the phase spread about seven times. Even on the
currents the combining loss over these samples is under 0.001 dB.

The four-way's mm bench (``benches/mm4.sp``) reads its four arms the same way,
in the order a1, b1, a2, b2, and ``benches/mm_post.py`` takes any number of
arms. With two it prints the imbalance of a against b, as above. With more it
prints each arm's amplitude and phase against the complex mean of all arms,
their spreads, and the N-arm efficiency
``|a1 + ... + aN|^2 / (N (|a1|^2 + ... + |aN|^2))``. The four-way's figures are in the four-way design page (Mismatch).

Output power over mismatch
--------------------------

The power bench also runs over the same ten samples at tt. The stretch row
``pout_mismatch`` holds the mean less three standard deviations of the output
to the specification's 10 dBm, and ``active_mismatch`` holds every sample's
supply power to 120 mW.

.. list-table:: Power bench over ten mismatch samples (tt, schematic, ``--samples 10``)
   :header-rows: 1

   * - Figure
     - Nominal
     - Samples, least to greatest
     - Mean
     - Standard deviation
   * - Output at 60 GHz
     - 14.37 dBm
     - 14.12 to 14.67 dBm
     - 14.41 dBm
     - 0.22 dB
   * - RF-supply power
     - 117.8 mW
     - 110.3 to 131.1 mW
     - 120.5 mW
     - 7.2 mW
   * - Undriven side current against tt (``mirror_pct``)
     - 0.02%
     - 6.8 to 37.3%
     - 18.8%
     - 10.0%
   * - Driven against undriven side current (``ic_shift_pct``)
     - 43.8%
     - 31.8 to 65.4%
     - 45.0%
     - 10.5%

The output holds with margin (13.75 dBm at the mean less three standard
deviations), but the supply power does not. Five of the ten samples draw more
than 120 mW. The cause is the mirror. The undriven current of a power-unit side
ranges from 10.1 to 15.4 mA over the samples against 12.08 mA nominal. Within
one sample the eight sides move together (sample 1 has every power-unit side
between 14.9 and 15.4 mA, sample 3 between 9.9 and 10.3 mA), so the spread comes
from the shared bias (the reference that every stage copies), not from the
devices of a side. The specification's supply row is judged at the nominal tt
point only, so this gates nothing yet, but any retune that spends the last few
milliwatts of the 120 mW budget should keep this spread in mind.

The reference has since become three separate one-emitter devices at 3 mA,
which average its own mismatch, and every one of the ten samples now draws at
most 117.1 mW with the power unit extracted (``doc/bias.rst``, section Mismatch
and supply power).

The ten-sample power run took 6 min 2 s of wall time on two workers (11 min 17 s
of CPU for the nominal run and ten samples). One power run takes about 65 s.

Kicks
-----

The kick bench injects 200 uA for 20 ps with current sources at one place at a
time, 2 ns apart, and compares the peak deviation from 1.0 to 1.5 ns after each
kick with the peak of its first 0.3 ns. The centre-tap kicks look at the bias
network in common mode. The sp bench cannot see a mode in which the two sides
of one unit, or the two units, ring against each other, so the base feeds are
kicked as well. Each base kick is a floating source that pushes into one feed
what it takes from another.

.. list-table:: Ring-down ratios (kick bench, tt, schematic)
   :header-rows: 1

   * - Kick
     - Read at
     - Ratio
   * - Centre tap of the input balun (``decay_in``)
     - ctin
     - 8.3e-4
   * - Centre tap of the interstage (``decay_drv``)
     - ctdrv
     - 6.9e-4
   * - Centre tap of unit a (``decay_a``)
     - cta
     - 6.0e-4
   * - Centre tap of unit b (``decay_b``)
     - ctb
     - 5.2e-4
   * - ap against an (``decay_a_pn``)
     - ap - an
     - 5.5e-10
   * - bp against bn (``decay_b_pn``)
     - bp - bn
     - 9.0e-10
   * - Unit a against unit b, differential (``decay_units_diff``)
     - (ap - an) - (bp - bn)
     - 1.2e-9
   * - Unit a against unit b, each pair as one (``decay_units_pair``)
     - (ap + an) - (bp + bn)
     - 1.6e-6

``kick_decay`` is the largest of the eight, 8.3e-4 at tt against the project's
limit of 0.1. The base modes die out far faster than the centre-tap modes.

Mirror row
----------

The bench reference is proportional to absolute temperature, 3 mA at 27 C, and
every stage is a single-Vbe copy of it. The project row ``mirror`` holds each
side's undriven DC collector current at every corner within 10% of its tt value
scaled by the same law, I_tt (T + 273.15) / 300.15. ``benches/output_post.py``
reads the currents from the power bench's operating point (``power_op.txt``)
and the temperature from ``SIGNOFF_TEMP``, and prints the worst deviation of the
eight sides (both sides of the two power units, the driver and the pre-driver)
as ``mirror_pct``. Because benches share no results, the tt currents are
constants in the post script. They were first taken from the power bench at
tt on commit 13a2a72 (12.08 mA a power-unit side, 8.244 mA a driver side,
2.648 mA a pre-driver side). The present ones are from the netlist with the
reference of three devices (12.485, 6.365 and 2.980 mA), and they must be
taken again whenever a stage's bias or size changes.

.. list-table:: ``mirror_pct`` (power bench at each corner, schematic, ``--samples 0``)
   :header-rows: 1

   * - Corner
     - Worst side deviation
   * - tt
     - 0.02%
   * - ss_hot
     - 4.36%
   * - ss_cold
     - 2.30%
   * - ff_hot
     - 3.31%
   * - ff_cold
     - 2.39%

The row is met at every corner with more than half its margin to spare. The
mismatch runs above move the same currents much further than the corners do.

Wake-up over mismatch
---------------------

One wake run at tt takes about 45 s, so ten samples fit in CI, and the stretch
row ``wake_mismatch`` holds every sample's ``settle_ns`` to 25 ns. Over the ten
samples at tt the twenty wake-ups (en just after and just before a clk edge in
each) settled in 1.291 to 1.367 ns, against 1.338 to 1.341 ns nominal (wake
bench, tt, schematic, ``--samples 10``). The reference's own vb settled in 4.9
to 6.8 ns. The run took 5 min 20 s of wall time on two workers (9 min of CPU for
the nominal run and ten samples).

The ten-sample power and wake runs add about 20 min of CPU to a sign-off run,
or under 3 min of wall time on 8 cores.

Crossings
---------

``make crossings`` runs the sp, kick, sleep and power benches, outside CI, at
twelve crossings that the five corners leave out: slow process at high supply
and cold, fast process at low supply and hot, and the passives (resistors and
capacitors together) crossed against the bipolars at 1.2 V and 27 C and at
both ends of the supply and of the temperature range. Each deck gets the
crossing's models, temperature, vdd and vlogic (1.08 V at 1.14 V, 1.32 V at
1.26 V) in place of its own hand-run values, and the script refuses a bench
that does not set each of them once. The four drawn blocks are extracted as in
CI.

The script holds the specification's every-corner rows at each crossing (gain
at least 12 dB, droop at most 3 dB, K above 1 and delta below 1) and its output
row (at least 10 dBm) where the bipolars are slow at 1.14 V and 85 C. It writes
every figure and each crossing's held rows into ``doc/crossings_run.rst``,
which the datasheet includes, and exits non-zero when a held row misses.

On commit bbb296a, the netlists of this revision, slow bipolars with fast
passives at 85 C miss the gain row: 11.58 dB at 1.14 V and 11.71 dB at 1.26 V.
The fast passives move every cap_cmim-tuned resonance above the networks'
peak, which sits at 60 GHz at ss_hot. The miss is listed in
``signoff/pending`` (``crossings:gain``), and the three refits that were tried
are in ``doc/failures/gain_crossing_fast_passives.md``. Every other held row
holds at every crossing, and the output at slow bipolars, fast passives,
1.14 V and 85 C is 11.0 dBm. The supply row is judged at tt only, but the
fast bipolars with slow passives draw up to 151.8 mW (1.26 V, -20 C), and
ic_shift is missed at most crossings, as at the corners (``doc/ic_shift.rst``).

Operating point
---------------

Most benches find their operating point only on the second try. ngspice's
direct Newton iteration puts a non-finite dissipation into an HBT's thermal
node, the model prints "The temperature limiting function received NaN", and
gmin stepping then converges (``doc/failures/op_temperature_nan.md``). The
bench ``op_check`` compares each stage side's collector current at the
operating point with the end of an 80 ns power-up from zero that never uses
it, and the project row op_gap holds the largest gap at 1% at every corner.

Model, logic and planted faults
-------------------------------

The envelope model's bench and the sequencer's testbench, reset test and flow
are described in ``doc/envelope_model.rst`` and ``doc/sequencer.rst``. Each
planted fault is a patch that ``signoff run`` applies to a copy of the
project, and every one of them was caught in the CI run of commit f38113f.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``balun_secondary_supply``
     - the cold end of power unit b's output secondary tied to vcc instead
       of gnd
     - row sleep, 530 mA at ff_hot
   * - ``interstage_coupling_transposed``
     - the interstage's coupling entered as 0.580 instead of 0.850
     - project row model_gain, 11.09 dB at ss_hot
   * - ``count_compare``
     - the sequencer's counter compares with ``>`` instead of ``>=``
     - row sequencer_bench, 182 failures
   * - ``layout_floating_base``
     - a power-unit base left unconnected in the layout
     - LVS of signoff/pu.toml

The two circuit faults used to sit in the pre-driver (its ballast bypass
capacitors a tenth of their size) and in the bias block (the charge gate
driven from the wrong phase of fc). Once those blocks were drawn, every bench
simulates their extracted netlists, so a patch to their schematics reaches no
bench, and both faults moved to windings that stay schematic.
