# Wake bench at ss_cold stopped in the replica comparator

With the reference's emitter resistors changed from one Rparasitic of 0.73 ohm to three rsil of 2.19 ohm, and the iref route taken out of the bias block's netlist, the wake bench at ss_cold stopped with "Timestep too small; time = 3.4975e-08 ... trouble with xcore.xbias.xqs" (`signoff sim signoff/bilkora.toml sleep wake kick --samples 0`, power unit extracted, bias schematic). The other four corners ran, and the same bench on the previous bias netlist ran at ss_cold (1.73 ns).

Cause: nothing switches at that time. A copy of the deck with the comparator's nodes saved shows the replica xqs tripped and deep in saturation during fast-charge, with its base at vb (0.921 V), its collector (sense) at 25 mV and its emitter at 13 mV, so its base-collector junction is forward biased by about 0.9 V. Its self-heating node at a cold corner in saturation is what the kit notes warn about (self-heating stalls at zero current or cold), and a small change of the circuit moved the step control onto a point where it failed. It is a numerical failure of the simulation, not a change of the circuit's behaviour.

Fix: with the bias block drawn and extracted the bench first ran at every corner, but in the next CI run (clean clone of commit 08c513a) it stopped again at ss_cold at 35.0 ns, and so did the wake deck of the model bench. Copies of that deck ran through with a maximum step of 10 ps, with abstol 1e-11, or with gmin 1e-13. The bench took gmin 1e-13 (commit ef572af), and in the CI run after it the model bench's wake deck stopped at ss_cold on the copy that carries the planted interstage fault, which then caught nothing. The failure is chaotic: any small change of the circuit or of a setting moves it, and a maximum step of 10 ps also failed one of ten mismatch samples at ss_cold.

In deep saturation the replica's forward and reverse transport currents, about 1 mA each, cancel to the 20 to 50 uA of its feed, and its base-collector junction is forward biased by 0.9 V, so each Newton step works on the difference of two large currents. Gear's higher-order steps fail on it from time to time. With trapezoidal integration (the wake bench's `.option reltol=1e-4`, gear removed) the bench ran at the five corners with ten mismatch samples at each, 55 runs, and the model bench ran at the five corners on the copy with the planted fault, with no failure (`signoff sim` on copies of commit 55b9541; wake and its figures within 0.02 ns of the gear runs). The trip itself is unchanged.

Open item: the replica still saturates deeply while fc is high. A clamp that holds sense a few hundred millivolts above ground after the trip (an nmos from vcc with its gate on vb, for example) would keep it out of deep saturation and make the bench independent of the integration method. It changes the drawn bias block and was not done here.
