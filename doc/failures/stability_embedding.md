# Stage stability judged with the neighbours attached

The first emitter-coil search condensed each stage inside the whole amplifier, with the 50 ohm source and load and the other stages attached. It chose 5 pH for every stage, because the lossy neighbours at the ports made each stage look unconditionally stable. With 5 pH everywhere the sp bench gave K of -30 and |delta| of 5 at tt, and a gain peak of 36 dB.

Fix: each stage is now taken with its own windings, ballast and bias feed and nothing else, with the far sides of the windings open. A second fault showed up then. The power unit, taken without its twin, passed at 10 pH while the whole amplifier needed 15 pH (|delta| of 1.55 at ff_cold in the sp bench), because the two units ring against each other through the splitter and balun. The power-unit circuit now holds both units with the candidate coil in each. See doc/stability.rst.
