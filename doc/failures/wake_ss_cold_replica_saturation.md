# Wake bench at ss_cold stopped in the replica comparator

With the reference's emitter resistors changed from one Rparasitic of 0.73 ohm to three rsil of 2.19 ohm, and the iref route taken out of the bias block's netlist, the wake bench at ss_cold stopped with "Timestep too small; time = 3.4975e-08 ... trouble with xcore.xbias.xqs" (`signoff sim signoff/bilkora.toml sleep wake kick --samples 0`, power unit extracted, bias schematic). The other four corners ran, and the same bench on the previous bias netlist ran at ss_cold (1.73 ns).

Cause: nothing switches at that time. A copy of the deck with the comparator's nodes saved shows the replica xqs tripped and deep in saturation during fast-charge, with its base at vb (0.921 V), its collector (sense) at 25 mV and its emitter at 13 mV, so its base-collector junction is forward biased by about 0.9 V. Its self-heating node at a cold corner in saturation is what the kit notes warn about (self-heating stalls at zero current or cold), and a small change of the circuit moved the step control onto a point where it failed. It is a numerical failure of the simulation, not a change of the circuit's behaviour.

Fix: with the bias block drawn and extracted the bench first ran at every corner, but in the next CI run (clean clone of commit 08c513a) it stopped again at ss_cold at 35.0 ns, and so did the wake deck of the model bench. Copies of that deck ran through with any of three numerical settings: a maximum step of 10 ps instead of 20 ps (53 s at tt against 33 s), abstol 1e-11 with vntol 1e-7, or gmin 1e-13 in place of the default 1e-12 (34 s). The wake bench now sets gmin to 1e-13, which costs no time and only lowers the conductance ngspice puts across every junction, and it runs at the five corners and over the ten mismatch samples at tt (`signoff sim signoff/bilkora.toml wake`, all four blocks extracted). The replica still saturates during fast-charge, and the wake bench at all five corners in CI is what would show the failure again.
