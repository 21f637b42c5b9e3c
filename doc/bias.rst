Bias, wake-up and sleep
=======================

The bias is a single-Vbe mirror. The bench drives 2 mA into a diode-connected
npn13G2 reference whose collector is vb, and vb reaches every RF base through
the centre tap of the winding that drives it and then through that device's
rppd ballast. A fast-charge circuit brings vb up within about a nanosecond of
the enable edge, and power-down switches hold vb and every base at ground in
sleep. The sequencer in ``rtl/sequencer.sv`` drives fc and pd. Every figure on
this page is from the schematic.

.. list-table:: Ports of ``bias``
   :header-rows: 1

   * - Port
     - Function
   * - iref
     - 2 mA from the bench into the reference, off in sleep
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

The reference runs at 0.5 mA an emitter, the density of the RF devices, so the
mirror ratio is the ratio of emitter counts, 140 in the core against 4. Its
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
     - npn13G2 Nx = 4
     - 2 mA gives 0.5 mA an emitter, and 1/gm of 13 ohm is the DC impedance at
       every base that keeps breakdown near BVcer.
   * - Base resistor
     - rppd 2 x 5.5 um, 750 ohm
     - 220 ohm copy the power unit's 80 ohm ballast and 5 ohm feed for four
       emitters. The other 530 ohm are the beta compensation, sized at ss_hot
       with self-heating on. The whole resistor adds only R/beta (2.7 ohm at
       ss_hot) to the impedance at vb.
   * - Emitter resistor
     - Rparasitic 0.47 ohm
     - The power unit's 10 pH emitter coil has 0.079 ohm of DC resistance for
       24 emitters.
   * - vb bypass
     - cap_cmim 30 x 30 um, 1.35 pF
     - Low impedance at vb where the reference's 13 ohm rises, and small enough
       to charge in 0.2 ns.

Without the compensation a power-unit side settles at 11.06 mA at ss_hot
(``doc/failures/mirror_ratio_ss_hot.md``). The settled currents below are the
values at the end of the first segment of ``benches/wake.sp``, run with the
15 pH power-unit coils and the 0.71 ohm emitter resistor that preceded the
present 10 pH and 0.47 ohm. The wake row of the latest sign-off run (README)
is from the present netlist.

.. list-table:: Settled collector current a side (``benches/wake.sp``, schematic)
   :header-rows: 1

   * - Corner
     - Pre-driver
     - Driver
     - Power unit
   * - tt
     - 2.80 mA
     - 8.41 mA
     - 12.43 mA
   * - ss_hot
     - 2.72 mA
     - 7.94 mA
     - 11.75 mA
   * - ss_cold
     - 2.75 mA
     - 8.22 mA
     - 12.16 mA
   * - ff_hot
     - 2.87 mA
     - 8.63 mA
     - 12.77 mA
   * - ff_cold
     - 2.80 mA
     - 8.71 mA
     - 12.84 mA

The table was made with the pre-driver's emitter coils at 250 pH. The copies
follow the power unit only, so a stage whose emitter coil drops more than the
power unit's runs under its plan current. At 250 pH the pre-driver's coil drops
5.9 mV at 3 mA against the reference's 1.4 mV, and the pre-driver settles at
2.7 to 2.9 mA.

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
as a bench). A NAND of the comparator's output and fc drives the charge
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
``benches/wake.sp`` at tt (``signoff sim`` and a hand run with the same
header).

.. list-table:: Wake-up timeline at tt (``benches/wake.sp``, schematic)
   :header-rows: 1

   * - Event
     - Time after the en edge
   * - fc at the bias, through the sequencer's path and an output cell
     - 0.22 ns
   * - vb at 0.75 V, 89% of its final value
     - 0.98 ns
   * - every collector current within 5% of settled
     - 1.32 to 1.33 ns
   * - vb within 2 mV of its final value
     - 5.1 to 5.3 ns
   * - fc released, en 0.1 ns before and after a clk rising edge
     - 10.3 and 15.1 ns

The reference self-heats with the same thermal time constant as the RF devices
(about 5.5 ns), and its Vbe falls by about 5 mV as it warms. vb follows it
down, which cancels most of the rise that the RF devices' own heating would
give their currents at a fixed vb. That is why the currents settle in under 5
ns while vb needs a little over 5 ns to come within 2 mV. In a run of the same
bench at ss_cold with the reference's self-heating switched off (not kept in
the project) vb is within 2 mV at 1.7 ns, but the currents need 7.3 to 7.5 ns.
At the fast corners the RF devices warm more than the reference (their
collectors sit at 1.26 V), so the currents start 6% low and settle in 3.3 to
4.0 ns.

The bench runs both enable cases in one transient, because Icarus can be
started once in an ngspice process (``doc/failures/wake_icarus_rerun.md``).

.. list-table:: Wake-up at every corner (``benches/wake.sp``, schematic; en after / before a clk edge)
   :header-rows: 1

   * - Corner
     - settle_ns
     - vb within 2 mV
     - vb error at fc release
   * - tt
     - 1.33 / 1.32 ns
     - 5.32 / 5.13 ns
     - 0.11 / 0.57 mV
   * - ss_hot
     - 1.43 / 1.42 ns
     - 5.22 / 5.09 ns
     - 0.10 / 0.57 mV
   * - ss_cold
     - 1.67 / 1.67 ns
     - 5.66 / 5.65 ns
     - 0.18 / 0.69 mV
   * - ff_hot
     - 3.32 / 3.33 ns
     - 4.88 / 4.99 ns
     - 0.08 / 0.52 mV
   * - ff_cold
     - 4.01 / 4.01 ns
     - 5.29 / 5.25 ns
     - 0.11 / 0.57 mV

The specification's limit is 25 ns. The vb error at release is what is left of
the reference's thermal drift, and it is larger when fc is released earlier.
Note that vb comes within 2 mV of its final value after 4.9 to 5.7 ns, so it
misses the budget of under 5 ns at ss_cold in the Bilkora architecture (section
Bias, wake-up and sleep), for the thermal reason above. With ff_hot devices and
vlogic at 1.08 V the settle time is 3.34 ns (a hand run of the same bench).

Sleep
-----

In sleep pd pulls vb to ground through a 2 um NMOS, fc is low and the bench
reference is off. The charge source's gate is held at vcc, the comparator's
feed is off and its sense node sits at vcc, so no path is left but leakage.
Most of it is the charge source's off-current, about 22 nA at ff_hot, which is
why that device has a length of 0.2 um. The figure is the mean RF-supply
current over the second microsecond of a 2 us transient.

.. list-table:: RF-supply current in sleep (``benches/sleep.sp``, schematic)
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
