# Mirror short of current at ss_hot

The first reference had only scaled copies of the power unit's base path (ballast and feed, 220 ohm) and emitter coil. At ss_hot, where beta is 283, the base currents of all stages take about 12% of the 2 mA reference, and a power-unit side settled at 11.06 mA against the 11.25 mA that 0.47 mA an emitter gives (operating point of bilkora_core with iref at 2 mA, schematic). The pre-driver and driver were 6% under their 3 and 8 mA.

Fix: the reference's base resistor was raised to 750 ohm. The reference's own base current through the extra 530 ohm lifts vb most where beta is lowest, so it compensates the base-current loss across corners. A side now settles at 11.7 mA at ss_hot, 12.4 mA at tt and 12.8 mA at ff_cold, and the base impedance seen by the RF devices stays near 15 ohm.
