# Operating points log "The temperature limiting function received NaN"

Most runs of the amplifier print "The temperature limiting function received NaN. Please check your power dissipation and improve your heat sink Rth!" at their operating point, followed by "Starting dynamic gmin stepping" and "Dynamic gmin stepping completed". Of the schematic runs of the sleep, wake, kick and op_check benches at the five corners on this netlist (`signoff sim signoff/bilkora.toml sleep wake kick op_check --samples 0`), the message came in wake at every corner, kick and op_check at every corner but tt, and sleep at ff_hot.

Cause: the npn13G2 card runs self-heating by default (selft = 1, a thermal node with rth of 11.3 K/mW for an Nx = 1 device). ngspice first tries a direct Newton iteration of the operating point from zero volts on every node. On these circuits one of those iterations puts a non-finite dissipation into a device's thermal node, the VBIC code's temperature limiting function reports the NaN, ngspice drops the direct iteration and finds the point by gmin stepping. Turning self-heating off (selft = 0) on every HBT, in a copy of the wake bench's deck at tt with only the operating point, removed the message. With self-heating off on one device at a time, only the three reference devices removed it in the wake deck (the reference source is off at its operating point). In the kick deck at ss_hot no single device did, so more than one device takes the iteration there. The message is a failed first attempt, not a wrong answer.

Check: benches/op_check.sp finds the operating point with the supply and the reference at their dc values, then runs an 80 ns power-up from zero with `uic`, which never uses the operating point, and compares each stage side's collector current at the end. The row op_gap in signoff/bilkora.toml holds the largest gap at 1% at every corner. On commit 24bee60 (power unit extracted, the other blocks as schematics) the gap was 0.017% at tt, where the direct iteration converged, and 0.011 to 0.023% at ss_hot, ss_cold, ff_hot and ff_cold, where the point came from gmin stepping (`signoff sim signoff/bilkora.toml op_check --samples 0`), and with all four blocks extracted the CI run of commit f38113f gave at most 0.023% (ff_cold). The currents were still 0.5% low at 40 ns into the power-up, so the run is 80 ns long.

Fix: none to the circuit. The recovered operating points agree with the settled power-up, and op_check keeps that checked at every corner.
