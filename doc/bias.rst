Bias, wake-up and sleep
=======================

The bias is a single-Vbe mirror. The bench drives a reference current
proportional to absolute temperature (2 mA at 27 C, 1.69 mA at -20 C and
2.39 mA at 85 C) into a diode-connected npn13G2 reference whose collector is
vb, and vb reaches every RF base through
the centre tap of the winding that drives it and then through that device's
rppd ballast. A fast-charge circuit brings vb up within about a nanosecond of
the enable edge, and power-down switches hold vb and every base at ground in
sleep. The sequencer in ``rtl/sequencer.sv`` drives fc and pd. The reference's
law holds gm, and so the gain, over temperature at a fixed device density, and
it is part of the macro's interface. Every figure on this page is from the
schematic unless a run names the extracted power unit.

.. list-table:: Ports of ``bias``
   :header-rows: 1

   * - Port
     - Function
   * - iref
     - from the bench into the reference, proportional to absolute temperature
       (2 mA at 27 C), off in sleep
   * - fc
     - fast-charge, high from the enable edge until the count has run out (vlogic levels)
   * - pd
     - power-down, high in sleep (vlogic levels)
   * - vcc
     - RF supply, which also feeds the fast-charge circuit
   * - vb
     - base bias, to the four centre-tap feeds of ``bilkora_core``
   * - gnd
     - ground

Reference
---------

The reference runs at 1 mA an emitter, the density of the RF devices, so the
mirror ratio is the ratio of emitter counts, 66 in the core against 2. The
density was 0.5 mA an emitter in the first cut and was doubled, with every
emitter count halved, for the gain margin at ss_hot (``doc/margin.rst``). Its
emitter and base carry scaled copies of the power unit's emitter coil and base
path, so that the mirror tracks their drops. The base resistor is larger than
the copy alone. The reference's own base current through it lifts vb most
where beta is lowest, and this compensates the base currents of all stages,
which take about 12% of the reference at ss_hot and under 2% at ff_cold.

.. list-table:: Reference parts
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - Reference
     - npn13G2 Nx = 2
     - 2 mA gives 1 mA an emitter, and 1/gm of about 13 ohm is the DC
       impedance at every base that keeps breakdown near BVcer.
   * - Base resistor
     - rppd 2 x 5.5 um, 750 ohm
     - About 190 ohm copy the power unit's 80 ohm ballast and 5 ohm feed,
       scaled from a side's 12 emitters to the reference's two. The rest is
       the beta compensation, sized at ss_hot with self-heating on in the
       first cut and kept. The whole resistor adds only R/beta (2.7 ohm at
       ss_hot) to the impedance at vb.
   * - Emitter resistor
     - Rparasitic 1.1 ohm
     - The power unit's emitter path (a 22.4 pH coil and the drawn bus) has
       about 0.20 ohm of DC resistance for 12 emitters.
   * - vb bypass
     - cap_cmim 30 x 30 um, 1.35 pF
     - Low impedance at vb where the reference's 13 ohm rises, and small enough
       to charge in 0.2 ns.

Without the compensation a power-unit side settled at 11.06 mA at ss_hot in
the first cut (``doc/failures/mirror_ratio_ss_hot.md``). The undriven currents
below are the operating point of ``benches/power.sp`` (``ic0_*`` of the post
script, ``signoff sim`` power at the five corners with the power unit
extracted). The bench reference is proportional to absolute temperature, so
the currents follow it: 1.19 times the tt value at 85 C and 0.84 times at
-20 C.

.. list-table:: Undriven collector current a side (``benches/power.sp`` operating point, power unit extracted)
   :header-rows: 1

   * - Corner
     - Pre-driver
     - Driver
     - Power unit
   * - tt
     - 2.95 mA
     - 6.31 mA
     - 12.38 mA
   * - ss_hot
     - 3.33 mA
     - 7.05 mA
     - 13.76 mA
   * - ss_cold
     - 2.43 mA
     - 5.14 mA
     - 10.11 mA
   * - ff_hot
     - 3.66 mA
     - 7.92 mA
     - 15.50 mA
   * - ff_cold
     - 2.56 mA
     - 5.54 mA
     - 10.87 mA

Against the tt value scaled by the reference's law, the largest deviation is
6.9% (power unit, ss_hot), inside the 10% of the project row ``mirror``. The
copies follow the power unit only, so the pre-driver, whose 205 pH coil drops
4.8 mV at 3 mA against the reference's 2.2 mV, runs a little under its plan
current.

Every stage copies the one reference device, so the reference's own mismatch
moves every side together. Over ten mismatch samples at tt the RF-supply power
spreads from 110.1 to 127.5 mW (power bench, power unit extracted, stretch row
``active_mismatch``, two samples of ten over 120 mW). The
reference's area is fixed by the 2 mA of the port and the density of the RF
devices, so only emitter degeneration in every stage would shrink the spread,
at the cost of headroom (``doc/ic_shift.rst``).

Fast-charge
-----------

vb carries about 4.5 pF (the bypass, the four damped centre-tap bypasses and
the bases), and the 2 mA reference alone would need about 2 ns to charge it,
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
     - 2.15 to 2.48 ns
     - 10.3 to 15.1 ns
     - 9.15 ns
     - 0.27 to 1.27 mV
   * - ss_hot
     - 2.00 ns
     - 10.4 to 15.2 ns
     - 9.07 to 10.87 ns
     - 0.16 to 1.30 mV
   * - ss_cold
     - 2.01 to 2.02 ns
     - 10.4 to 15.2 ns
     - 8.60 to 8.61 ns
     - 0.29 to 1.21 mV
   * - ff_hot
     - 4.40 to 4.41 ns
     - 10.3 to 15.1 ns
     - 9.81 to 10.62 ns
     - 0.33 to 1.43 mV
   * - ff_cold
     - 3.67 ns
     - 10.3 to 15.1 ns
     - 8.51 to 8.52 ns
     - 0.28 to 1.11 mV

The specification's limit is 25 ns, met with more than 20 ns to spare. The vb
error at release is what is left of the reference's thermal drift, and it is
larger when fc is released earlier. vb comes within 2 mV of its final value
after 8.5 to 10.9 ns, so it misses the architecture's budget of under 5 ns
(section Bias, wake-up and sleep) at every corner. That budget is a stretch
row (``wake_vb_settle``) and gates nothing, and the collector currents, which
are what the specification judges, are within 5% well before it.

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
     - 0.0015 uA
   * - ss_cold
     - 0.00008 uA
   * - ff_hot
     - 0.027 uA
   * - ff_cold
     - 0.00048 uA

The row is judged at ff_hot, where the limit is 1 uA.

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
