# CI over its 30 minutes once the ruggedness rows were added

The first clean-clone run of `.ci/run` with the VSWR and overdrive rows (commit b1b34b8, 27 runs of 14.5 ns at three corners, overdrive into 50 ohm included) took 35 min 16 s on 8 cores. The spec check took 1379 s and the planted faults 699 s.

Cause: two things. The planted model fault reruns the model bench at five corners, and signoff shares the cores among the three faults, so that bench ran two corners at a time, each with its eight drive levels in one serial deck (696 s). The ruggedness rows also came last in signoff/bilkora.toml, so their runs of 2 to 6 minutes started after every short run and left a long tail on few cores.

Fix: the model bench runs its drive levels as four decks at once, one ngspice thread each, which brought the fault to 263 s with identical figures. The ruggedness rows were moved ahead of the short project rows, and overdrive into 50 ohm, which binds no row at CI's corners, runs in `make ruggedness` only. The CI run of 705db96 took 25 min 52 s.
