Bias, wake-up and sleep
=======================

The bias is a single-Vbe mirror. The bench drives a reference current
proportional to absolute temperature (3 mA at 27 C, 2.53 mA at -20 C and
3.58 mA at 85 C) into three diode-connected npn13G2 whose collectors are vb,
and vb reaches every RF base through the centre tap of the winding that
drives it and then through that device's rppd ballast. A fast-charge circuit brings vb up within about a nanosecond of
the enable edge, and power-down switches hold vb and every base at ground in
sleep. The sequencer in ``rtl/sequencer.sv`` drives fc and pd. The reference's
law holds gm, and so the gain, over temperature at a fixed device density, and
it is part of the macro's interface. The block is drawn (``layout/bias.py``,
section Bias block of ``doc/layout.rst``), and every bench of the amplifier
simulates it extracted. Figures on this page taken before it was drawn are
from the schematic, and each names its run.

.. list-table:: Ports of ``bias``
   :header-rows: 1

   * - Port
     - Function
   * - fc
     - fast-charge, high from the enable edge until the count has run out (vlogic levels)
   * - pd
     - power-down, high in sleep (vlogic levels)
   * - vcc
     - RF supply, which also feeds the fast-charge circuit
   * - vb
     - base bias, to the four centre-tap feeds of ``bilkora_core``, and the
       reference's collector node, where the macro's iref pin enters through
       the drawn route (``rroute``): the bench's current, proportional to
       absolute temperature (3 mA at 27 C), off in sleep
   * - gnd
     - ground

Reference
---------

The reference is three npn13G2 of one emitter each, in parallel, at 1 mA an
emitter, the density of the RF devices. The mirror ratio is the ratio of
emitter counts, 66 in the core against 3. The density was 0.5 mA an emitter in
the first cut and was doubled, with every emitter count halved, for the gain
margin at ss_hot (Gain and power margin, attempt 1). The reference was then
one Nx = 2 device at 2 mA, and it became three separate devices at 3 mA to
hold the supply power over mismatch (below). Its emitter and base carry scaled
copies of the power unit's emitter coil and base path, so that the mirror
tracks their drops. The base resistor is larger than the copy alone. The
reference's own base current through it lifts vb most where beta is lowest,
and this compensates the base currents of all stages, which take about 8% of
the reference at ss_hot.

.. list-table:: Reference parts
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - Reference
     - 3 x npn13G2 Nx = 1
     - 3 mA gives 1 mA an emitter. Three instances average the kit's area
       mismatch, which is drawn once for each instance whatever its Nx. 1/gm
       of about 9 ohm is the DC impedance at every base that keeps breakdown
       near BVcer.
   * - Base resistor
     - rppd 2 x 1.6 um, 242 ohm
     - About 127 ohm copy the power unit's 80 ohm ballast and 5 ohm feed,
       scaled from a side's 12 emitters to the reference's three. The rest is
       the beta compensation, sized so that the undriven currents at tt and
       ss_hot stay within 1.1% of those of the Nx = 2 reference, which the
       networks were fitted with. The whole resistor adds only R/beta (0.9 ohm
       at ss_hot) to the impedance at vb.
   * - Emitter resistors
     - 3 x rsil 5.7 x 0.5 um, 2.19 ohm each
     - The power unit's 22.4 pH emitter coil has about 0.18 ohm of DC
       resistance for 12 emitters, which is 0.73 ohm for three. It was an
       Rparasitic, which has no layout device and would have extracted as
       0 ohm once drawn, moving a power-unit side by about 3.7% at ss_hot. A
       kit rsil is drawn and compared by LVS. The rsil is mostly its heads, so
       its width sets the value, and one a device keeps the three columns
       alike.
   * - vb bypass
     - cap_cmim 30 x 30 um, 1.35 pF
     - Low impedance at vb where the reference's 9 ohm rises, and small enough
       to charge in 0.2 ns.

Without the compensation a power-unit side settled at 11.06 mA at ss_hot in
the first cut (``doc/failures/mirror_ratio_ss_hot.md``). The undriven currents
below are the operating point of ``benches/power.sp`` (``ic0_*`` of the post
script, ``signoff sim`` power at the five corners with the power unit
extracted, ``build/signoff/ref_final_tt`` and ``ref_final_corners``). The
bench reference is proportional to absolute temperature, so the currents
follow it: 1.19 times the tt value at 85 C and 0.84 times at -20 C.

.. list-table:: Undriven collector current a side (``benches/power.sp`` operating point, power unit extracted)
   :header-rows: 1

   * - Corner
     - Pre-driver
     - Driver
     - Power unit
     - ``mirror_pct``
   * - tt
     - 2.98 mA
     - 6.36 mA
     - 12.48 mA
     - 0.01%
   * - ss_hot
     - 3.36 mA
     - 7.13 mA
     - 13.90 mA
     - 6.66%
   * - ss_cold
     - 2.45 mA
     - 5.18 mA
     - 10.19 mA
     - 3.51%
   * - ff_hot
     - 3.70 mA
     - 8.00 mA
     - 15.66 mA
     - 5.39%
   * - ff_cold
     - 2.59 mA
     - 5.60 mA
     - 10.99 mA
     - 4.40%

Against the tt value scaled by the reference's law, the largest deviation is
6.7% (power unit, ss_hot), inside the 10% of the project row ``mirror``. The
copies follow the power unit only, so the pre-driver, whose 205 pH coil drops
4.8 mV at 3 mA against the reference's 2.2 mV, runs a little under its plan
current.

Mismatch and supply power
-------------------------

The kit's HBT mismatch is an area factor with a sigma of 10%, drawn once for
each instance whatever its Nx, and VBIC's area scales the whole device
(currents, resistances and capacitances). A mirrored side's current therefore
goes as its own devices' area over the reference's. The reference's error
moves every side of every stage together, and repeated instances average it
as one over the square root of their number, while a larger Nx averages
nothing. With the single Nx = 2 reference the RF-supply power over the ten
mismatch samples at tt spread from 110.1 to 127.5 mW, two samples over the
specification's 120 mW (stretch row ``active_mismatch``).

Every larger reference draws more from the bench, so the project row
``active_reference`` holds the RF-supply power plus the reference's power from
a 1.2 V bias supply within the same 120 mW at tt. The power bench reads the
reference's current in a 0 V source (``vreference``) and prints it as
``iref_ma``, and ``benches/output_post.py`` prints the sum as ``ptotal_mw``.

Each attempt below was run as ``signoff sim signoff/bilkora.toml power
--corner tt`` (nominal and ten samples, power unit extracted). The sum of the
row before is prf plus 2.4 mW, worked by hand. Those of attempts 1 to 3 were
printed by the post script in their runs at the corners (second table).

.. list-table:: Reference attempts (power bench, tt, power unit extracted)
   :header-rows: 1

   * - Attempt
     - Reference, base and emitter resistors
     - ``prf_mw`` nominal
     - Ten samples, least to greatest
     - Sigma
     - ``ptotal_mw``
   * - before
     - 1 x Nx = 2 at 2 mA, 750 ohm, 1.1 ohm
     - 113.03 mW
     - 110.13 to 127.47 mW
     - 5.04 mW
     - 115.43 mW
   * - 1
     - 2 x Nx = 1 at 2 mA, 750 ohm, 1.1 ohm
     - 113.35 mW
     - 111.04 to 119.64 mW
     - 3.05 mW
     - 115.75 mW
   * - 2
     - 4 x Nx = 1 at 4 mA, 242 ohm, 0.55 ohm
     - 115.18 mW
     - 110.76 to 118.63 mW
     - 2.47 mW
     - 119.98 mW
   * - 3
     - 4 x Nx = 1 at 4 mA, 97 ohm, 0.55 ohm
     - 114.49 mW
     - 110.08 to 117.96 mW
     - 2.46 mW
     - 119.29 mW
   * - 4, kept
     - 3 x Nx = 1 at 3 mA, 242 ohm, 0.73 ohm
     - 114.09 mW
     - 110.80 to 117.13 mW
     - 2.03 mW
     - 117.69 mW

.. list-table:: Reference attempts at the corners (power unit extracted)
   :header-rows: 1

   * - Attempt
     - ``mirror_pct`` at ss_hot, ss_cold, ff_hot, ff_cold
     - Gain, ss_hot
     - Output, ss_hot
     - ``settle_ns`` at tt, ss_cold, ff_hot
     - Sleep, ff_hot
   * - before
     - 6.86, 3.41, 5.23, 4.16%
     - 14.30 dB
     - 12.81 dBm
     - 2.48, 2.02, 4.41 ns
     - 0.027 uA
   * - 1
     - 7.14, 3.51, 5.36, 4.48%
     - 14.31 dB
     - 12.82 dBm
     - 2.20, 2.07, 3.45 ns
     - 0.027 uA
   * - 2
     - 4.64, 3.43, 5.21, 3.36%
     - 14.39 dB
     - 12.98 dBm
     - 1.97, 1.55, 3.32 ns
     - 0.027 uA
   * - 3
     - 6.47, 3.51, 5.43, 4.33%
     - 14.32 dB
     - 12.91 dBm
     - 1.84, 1.52, 3.20 ns
     - 0.027 uA
   * - 4, kept
     - 6.66, 3.51, 5.39, 4.40%
     - 14.32 dB
     - 12.88 dBm
     - 1.98, 1.74, 3.31 ns
     - 0.027 uA

Runs: the tt rows are ``build/signoff/ref_base``, ``ref_two``, ``ref_four``,
``ref_four_copy`` and ``ref_final_tt``. The corner figures of attempts 1 to 3
come from ``signoff sim`` in scratch copies of the tree (sp at ss_hot, power
at the five corners, wake at tt, ss_cold and ff_hot, sleep at ff_hot, all with
``--samples 0``), with ``mirror_pct`` taken against each attempt's own tt
currents. Those of attempt 4 are the runs named under the margin table below.
The row before is the CI run of commit a9c1c87 (README), with its
``mirror_pct`` at each corner from the power deck's operating point (hand
run, schematic, which at DC gives the currents of the extracted unit).
``settle_ns`` is the greater of the two enable cases. Every attempt met the
wake, sleep, gain, output, ``mirror`` and ``base_current`` rows.

Attempt 1 kept the port and every resistor, and the undriven currents at tt
rose 0.85%, because a one-emitter device at 1 mA runs 0.7 K cooler than half
of an Nx = 2 device (9.4 K against 10.1 K above ambient at the power deck's
operating point, since the model scales the thermal resistance as Nx to the
power -0.9). With self-heating switched off in the reference the two
arrangements give the same currents to 0.01%. It met the row with only 0.4 mW
to spare (sample 2). The reference is then not the whole spread. With its
mismatch switched off (``mm_ok=0`` on the reference, DC operating point of the
power deck over 200 seeds, a scratch run not kept) the undriven supply current
still spreads 2.3% (sigma), and sample 7 is the largest of the 200 seeds, 6.8%
over nominal. Attempt 2 scaled the resistors for four emitters, the copy
halved and the compensation cut to what half the stages' share of the
reference needs. That left the undriven currents 1.7% above attempt 1 at tt
(4.4% at ss_hot) and the supply power over its 115 mW target. Attempt 3 kept only the copy, which holds
the undriven currents within 0.9% of attempt 1 at every corner (0.15% at tt),
yet the supply power under drive was still 1.1 mW higher at tt. The likely
cause is vb's impedance. Four devices halve the reference's 1/gm, so vb sags
less when the driven stages draw more base current, and the driven currents
rise. With its 4.8 mW the sum then came within 0.7 mW of its limit.

Three devices at 3 mA (attempt 4) average the reference to 5.8% and leave
2.3 mW on the sum and 2.9 mW on the worst sample (sample 7). The base
resistor was sized on the operating point of the power deck at the five
corners (schematic, which at DC gives the same currents as the extracted
unit), so that the undriven currents stay within 0.6% of attempt 1 at every
corner. Over 200 seeds of that operating point the undriven supply current
spreads 5.7% (sigma), against 9.8% with the Nx = 2 reference and 6.9% in
attempt 1.

.. list-table:: Margins with the kept reference (``signoff sim``, power unit extracted)
   :header-rows: 1

   * - Figure
     - Target
     - Value
     - Bench, corner
   * - Gain at 60 GHz
     - at least 13.5 dB
     - 14.32 dB
     - sp, ss_hot
   * - RF-supply power
     - at most 115 mW
     - 114.09 mW
     - power, tt
   * - RF-supply power and the reference's from 1.2 V (``active_reference``)
     - at most 120 mW
     - 117.69 mW
     - power, tt
   * - RF-supply power, every mismatch sample (``active_mismatch``)
     - at most 120 mW
     - 110.80 to 117.13 mW
     - power, tt, ten samples
   * - Output
     - at least 12 dBm
     - 12.88 dBm
     - power, ss_hot
   * - ``mirror``
     - at most 10%
     - 6.66% (ss_hot)
     - power, five corners
   * - ``base_current``
     - at least 0
     - 2.61 uA (ff_cold)
     - power, five corners

Runs: ``build/signoff/ref_final_tt`` (power, tt, ten samples),
``ref_final_corners`` (power at the other four corners, ``--samples 0``) and
``ref_final_sp5`` (sp at the five corners with their samples, gain 14.32 to
16.89 dB, least over the samples 14.08 dB at ss_hot). The wake and sleep rows
are in the sections below.

Other single instances
~~~~~~~~~~~~~~~~~~~~~~

We also looked at the other places where one instance sets several emitters.
The replica comparator ``xqs`` is one Nx = 1 device. Its area error moves its
Vbe by about 2.6 mV (sigma, VT times 10%), and the reference's own error moves
the final vb by 2.8 mV (sigma over 200 seeds of the power deck's operating
point), so the trip point moves by about 4 mV against the 60 to 110 mV by
which it sits under the final vb. It decides when the charge source lets go,
not where vb settles, and over the ten samples at tt the collector currents
settle in 1.93 to 2.03 ns (``wake_mismatch``, limit 25 ns). It needs no
change.

The driver's two Nx = 3 a side and the pre-driver's one Nx = 3 a side set
only their own side's current. With the reference's mismatch switched off, a
driver side spreads 6.8% and a pre-driver side 9.0% (sigma over the same 200
seeds), against 5.4% for a power-unit side of three devices. In supply
current that is 0.56 mA (sigma) for the driver's pair and 0.38 mA for the
pre-driver's, against 1.43 mA for the four power-unit sides and about 3.6 mA
from the reference. One-emitter instances in both stages would take about
0.05 mA off a total spread of 3.9 mA. The pre-driver's gain hardly follows its
current (gm w Le stays above 3), and the gain over mismatch keeps 2.1 dB on
its limit (14.08 dB at ss_hot). Neither stage needs a change.

Fast-charge
-----------

vb carries about 4.5 pF (the bypass, the four damped centre-tap bypasses and
the bases), and the 3 mA reference alone would need about 1.3 ns to charge it,
more at the cold corners. While fc is high, a PMOS charge source of 30 um
drives up to 3 mA from vcc into vb as well. A replica comparator turns it off
before vb reaches its final value, and from there the reference itself settles
vb. The replica is one npn13G2 emitter with its base on vb, fed 20 to 40 uA
from vcc, and it compares vb with the reference's own Vbe at a known fraction
of the reference's density. It trips 60 to 110 mV under the final vb at every
corner (a DC sweep of the bias block alone with vb forced and fc high, not kept
as a bench). That sweep was made in the first cut, with the reference at
0.5 mA an emitter. At 1 mA an emitter the reference's Vbe, and so the final vb,
is about VT ln 2 (18 mV) higher, so the trip now sits about that much further
under the final vb; the sweep was not repeated, and the wake bench above is
the check. A NAND of the comparator's output and fc drives the charge
source's gate, and the gate inverter on vcc gives the comparator's feed its
PMOS gate drive at vcc levels.

Because the charge source is off well before the end of fast-charge, and the
replica's emitter switch opens with fc, releasing fc changes nothing. The
charge is one-sided on purpose. A replica fed from vcc cannot match the
reference's current to the 8% that a 2 mV error allows, so a clamp that held vb
on a replica would set the currents for the whole of fast-charge and move
them at release.

Wake-up
-------

The enable edge starts a fixed timeline. The figures are from
``benches/wake.sp`` (``signoff sim``, schematic) on the netlist of margin
attempt 1, where every device runs at 1 mA an emitter.

.. list-table:: Wake-up timeline at tt (``benches/wake.sp``, schematic; en after / before a clk edge)
   :header-rows: 1

   * - Event
     - Time after the en edge
   * - every collector current within 5% of settled
     - 10.05 / 10.34 ns
   * - vb within 2 mV of its final value
     - 9.57 / 10.64 ns
   * - fc released, en 0.1 ns after and before a clk rising edge
     - 15.1 / 10.3 ns

The reference self-heats with the same thermal time constant as the RF devices
(about 5.5 ns), and its Vbe falls as it warms. vb follows it down, which
cancels part of the rise that the RF devices' own heating gives their currents
at a fixed vb. With the power unit of one-emitter devices (margin attempt 1,
schematic) the currents at tt and at the fast corners reached the 5% window
only on that electrothermal tail, after 10 to 15 ns. With the drawn Nx = 4
unit extracted they settle in 2.0 to 4.4 ns at every corner. We have not
separated the cause by a run with self-heating switched off. The Nx = 4 device
heats as one body, where the model gives four one-emitter cells four separate
thermal networks, so the likely reading is that its tail is smaller.

The bench runs both enable cases in one transient, because Icarus can be
started once in an ngspice process (``doc/failures/wake_icarus_rerun.md``).

.. list-table:: Wake-up at every corner (``benches/wake.sp``, power unit extracted; least and greatest of the two enable cases)
   :header-rows: 1

   * - Corner
     - settle_ns
     - fc length
     - vb within 2 mV
     - vb error at fc release
   * - tt
     - 1.98 ns
     - 10.3 to 15.1 ns
     - 15.51 to 15.65 ns
     - 1.66 to 2.82 mV
   * - ss_hot
     - 1.61 to 1.62 ns
     - 10.4 to 15.2 ns
     - 15.83 to 15.99 ns
     - 1.61 to 2.90 mV
   * - ss_cold
     - 1.73 to 1.74 ns
     - 10.4 to 15.2 ns
     - 14.32 to 15.25 ns
     - 1.55 to 2.58 mV
   * - ff_hot
     - 3.30 to 3.31 ns
     - 10.3 to 15.1 ns
     - 16.81 to 16.85 ns
     - 1.91 to 3.22 mV
   * - ff_cold
     - 2.87 to 2.89 ns
     - 10.3 to 15.1 ns
     - 14.39 to 15.27 ns
     - 1.55 to 2.55 mV

Runs: ``signoff sim`` wake at tt with its ten samples
(``build/signoff/ref_final_wake_tt``) and at the other four corners with
``--samples 0`` (``ref_final_wake_corners``). The specification's limit is
25 ns, met with more than 21 ns to spare, and over the ten samples at tt the
currents settle in 1.93 to 2.03 ns. The vb error at release is what is left
of the reference's thermal drift, and it is larger when fc is released
earlier. vb comes within 2 mV of its final value after 14.3 to 16.9 ns, so it
misses the architecture's budget of under 5 ns (section Bias, wake-up and
sleep) at every corner. That budget is a stretch row (``wake_vb_settle``) and
gates nothing, and the collector currents, which are what the specification
judges, are within 5% well before it.

The one-emitter reference devices drift further after the release than the
Nx = 2 device did. At tt the vb error at release was 0.27 to 1.28 mV with
the Nx = 2 reference and 1.47 to 2.63 mV with attempt 1, which keeps its 2 mA
and changes only the devices (wake bench, ``--samples 0``, scratch copies),
and vb came within 2 mV after 9.2 to 10.4 ns against 15.3 to 15.6 ns. The
collector currents settle a little sooner than with the Nx = 2 reference
(1.98 ns at tt against 2.15 to 2.47 ns, 3.31 ns at ff_hot against 4.41 ns).

Settling of vb
~~~~~~~~~~~~~~

vb comes within 2 mV of its final value 14 to 17 ns after the enable edge, where the single Nx = 2 reference
took 8.5 to 10.9 ns. The tail is the reference's own self-heating, stretched by the simulator. Each one-emitter
reference device heats by 9.6 K at tt, and vb follows its temperature down at 0.76 mV/K. In the simulation the
devices heat with a time constant of 11.3 ns, not the 4.9 ns of the model card, because ngspice's VBIC raises
the thermal capacitance to 1 pF whenever a thermal resistance is given. The card asks for 0.43 pF at Nx = 1 and
0.83 pF at Nx = 2, so both were raised, and the one-emitter devices more than twice as much.

==  =========  ===========  ================  ===========  ================
Nx  Rth (K/W)  Cth of card  Cth in ngspice    tau of card  tau in ngspice
==  =========  ===========  ================  ===========  ================
1   11352      0.43 pF      1 pF              4.9 ns       11.4 ns
2   6083       0.83 pF      1 pF              5.0 ns       6.1 ns
3   4223       1.22 pF      1.22 pF           5.1 ns       5.1 ns
4   3260       1.60 pF      1.60 pF           5.2 ns       5.2 ns
==  =========  ===========  ================  ===========  ================

The values are ngspice's own (``showmod`` after an operating point of one device), and a step of 1 mA into one
diode-connected Nx = 1 device reaches 63% of its final temperature after 11.3 ns. The pre-driver, the driver and
the power units use Nx = 3 and 4 and are not affected. The replica is, but it conducts only during fast-charge.

The comparator is not the cause. It trips 0.93 ns after the enable edge, and 0.6 ns later vb stands 7.1 mV over its
final value, about what the still-cold reference gives (0.76 mV/K times the 9.1 K it has yet to rise). From
there vb tracks the temperature. The 1.5 to 3.2 mV at the release of fc is the part of that drift still to come,
larger when fc is released earlier, and the release itself moves vb by under 0.3 mV. The replica is left as it is.

We ran the wake bench at tt (``signoff sim signoff/bilkora.toml wake --corner tt --samples 0 --out
build/wake_probe``, power unit extracted) and copies of its deck with the reference devices' thermal nodes saved.
Both enable cases are given.

============================================  ====================  ==============  ==============  ========
Copy of the wake deck                         ``vb_settle_ns``      ``vb_release``  ``settle_ns``   tau
============================================  ====================  ==============  ==============  ========
bias schematic (``build/wake_thermal``)       15.52, 15.65 ns       1.67, 2.84 mV   1.99, 2.00 ns   11.3 ns
bias extracted (``build/wake_extracted``)     15.46, 15.69 ns       1.53, 2.67 mV   1.93, 1.94 ns   11.3 ns
card Cth restored (``build/wake_cardcth``)    7.37, 7.38 ns         0.06, 0.79 mV   3.41, 3.41 ns   4.6 ns
one Nx = 3 reference (``build/wake_nx3``)     8.20, 8.20 ns         0.19, 1.04 mV   1.74, 1.75 ns   5.1 ns
============================================  ====================  ==============  ==============  ========

The extracted copy has the bias block's extracted netlist in place of its schematic. The drawing changes nothing
here, because the extracted netlist keeps the same three npn13G2 instances, each with its own thermal node, and the
model couples no heat between instances. The card Cth was restored by a capacitor of -0.571 pF from each thermal
node to ground, which gives the card's 0.43 pF in total, so that copy shows what the model card itself predicts.

A change of the circuit would shorten the simulated tail only by leaving the one-emitter devices. One Nx = 3
reference at 3 mA settles vb in 8.2 ns, but it gives up the averaging of three instances that holds the supply
power over mismatch (``active_mismatch``), so we keep the three devices. The row ``wake_vb_settle`` is a stretch
row, and the collector currents, which the specification judges, settle within 5% in 1.9 to 3.4 ns in every copy.
The bias block's own row (``bias_unit``, up to 14.8 ns at ff_hot) is set by the same tail.

Sleep
-----

In sleep pd pulls vb to ground through a 2 um NMOS, fc is low and the bench
reference is off. The charge source's gate is held at vcc, the comparator's
feed is off and its sense node sits at vcc, so no path is left but leakage.
Most of it is the charge source's off-current, about 22 nA at ff_hot, which is
why that device has a length of 0.2 um. The figure is the mean RF-supply
current over the second microsecond of a 2 us transient.

.. list-table:: RF-supply current in sleep (``benches/sleep.sp``, power unit extracted)
   :header-rows: 1

   * - Corner
     - irf_ua
   * - tt
     - 0.00052 uA
   * - ss_hot
     - 0.0014 uA
   * - ss_cold
     - 0.00008 uA
   * - ff_hot
     - 0.027 uA
   * - ff_cold
     - 0.00048 uA

The row is judged at ff_hot, where the limit is 1 uA. The figures are from
``signoff sim`` sleep at the five corners (``build/signoff/ref_final_sleep``).
The reference is off in sleep, so its three devices changed nothing here.

Sequencer
---------

The sequencer raises fc and releases pd as soon as en rises, with no clock in
the path, and lets en through a two-stage synchroniser whose flops are reset
while en is low. Once the synchronised enable is high, a counter runs for count
cycles, then fc falls and ready rises. With count tied to 0, fast-charge lasts
two clock cycles plus the time from en to the next clk rising edge, 10 to 15 ns
at 200 MHz. The counter stops at count and compares with greater-or-equal, so it
never wraps. en low clears everything at once.

.. list-table:: Ports of ``sequencer``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 200 MHz bench clock
   * - en
     - input
     - enable, asynchronous; low is sleep and clears the sequencer
   * - count[3:0]
     - input
     - cycles of fast-charge after the synchroniser, tied to 0
   * - fc
     - output
     - fast-charge
   * - pd
     - output
     - power-down, the inverse of en
   * - ready
     - output
     - high once fc has been released

``make rtl`` compiles it with ``iverilog -g2012`` into
``build/rtl/sequencer.vvp``, which the wake bench loads through d_cosim. The
module carries the timescale that the Icarus shim needs. Yosys (``read_slang``,
``synth``) maps it to seven flops with asynchronous reset and no latch.
