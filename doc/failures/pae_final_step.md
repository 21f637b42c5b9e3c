# PAE run stopped on its last femtosecond

With every block as its schematic (`make schematic` on commit a9c1c87), the PAE deck at tt stopped at +6 dBm with "timestep too small". The last accepted point was 0.95 fs short of the 4 ns stop time, and the step onto the stop time did not converge even when cut to 3e-25 s. The model bench's drive sweep uses the same deck and stopped in the same place. The run with the power unit extracted, which CI signs off, finished at every corner and level.

The same run finished with the stop time moved to 4.0005 ns, or with the largest step at 0.2 ps instead of 0.25 ps. Neither `.options minbreak=1e-14` nor `.options delmin=1e-14` helped. So it is the step control leaving a sliver before the stop time, not a fault of the circuit.

Not fixed: a moved stop time only moves the lottery, and every run that CI makes finishes. The schematic table of the datasheet leaves PAE and the model's figures at tt out and says why. If a CI run ever stops this way, the bench fails rather than passing, because ngspice's error voids the run.
