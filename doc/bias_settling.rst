Settling of vb after the enable edge
====================================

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
