# Active power over 120 mW at tt

With the emitter coils at the stability routine's least values (pre-driver 20 pH, driver and power units 15 pH) and the input chain tuned for the most gain, the amplifier gave 16.7 dBm at tt with 0 dBm in, but drew 191 mW from vcc (power bench at tt, schematic, stand-in bias). The small-signal gain was 19 to 20 dB at tt against the 10 dB that 0 dBm in and 10 dBm out need, so the pre-driver and driver ran deep in compression. Their DC currents rose from 2.9 to 10.6 mA and from 7.7 to 25.8 mA a side.

Fix: the gain before the driver was cut where it costs no output. The power unit went from 32 to 24 emitters a side (more gain, less standing current), the pre-driver's coil went to 350 pH, which makes it a linear buffer, and the driver's went to 22 pH. The windings were retuned for flat gain and input match at tt, ss_hot and ff_cold. The power bench now gives 14.9 dBm and 119 mW at tt and 12.1 dBm at ss_hot, and the sp bench 12.8 dB at ss_hot (schematic, real bias). Both the 120 mW and the 12 dB rows now pass with thin margins, because the gain moves 3.5 dB from tt to ss_hot and the two rows pull the coils in opposite directions.

The project's own row on the driven DC current (within 25% of the undriven value) still fails at tt for the same reason, and stays on the pending list.
