# Wake bench at ss_cold stopped in the replica comparator

With the reference's emitter resistors changed from one Rparasitic of 0.73 ohm to three rsil of 2.19 ohm, and the iref route taken out of the bias block's netlist, the wake bench at ss_cold stopped with "Timestep too small; time = 3.4975e-08 ... trouble with xcore.xbias.xqs" (`signoff sim signoff/bilkora.toml sleep wake kick --samples 0`, power unit extracted, bias schematic). The other four corners ran, and the same bench on the previous bias netlist ran at ss_cold (1.73 ns).

Cause: nothing switches at that time. A copy of the deck with the comparator's nodes saved shows the replica xqs tripped and deep in saturation during fast-charge, with its base at vb (0.921 V), its collector (sense) at 25 mV and its emitter at 13 mV, so its base-collector junction is forward biased by about 0.9 V. Its self-heating node at a cold corner in saturation is what the kit notes warn about (self-heating stalls at zero current or cold), and a small change of the circuit moved the step control onto a point where it failed. It is a numerical failure of the simulation, not a change of the circuit's behaviour.

Fix: none to the comparator. With the bias block drawn and extracted, the same bench runs at every corner (`signoff sim signoff/bilkora.toml wake sleep kick op_check --samples 0`, all four blocks extracted; wake 1.42 to 3.25 ns). The replica's saturation during fast-charge stays in the design, and the wake bench at all five corners in CI is what would show the failure again.
