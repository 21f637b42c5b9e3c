# Fast-charge trip too close to the final vb at ff_cold

With a 1.5 um by 0.5 um feed device the replica comparator was fed up to 0.2 mA at ff_cold and tripped only 18 mV under the final vb there (DC sweep of the bias block with vb forced and fc high, schematic). The reference's own self-heating lowers vb by about 5 mV after the charge, and a trip that close to the final value would leave the charge source working against the reference.

Fix: the feed device is now 1 um by 1 um, 20 to 40 uA over the corners, and the trip sits 60 to 110 mV under the final vb at every corner. The reference closes the remaining gap in a few tenths of a nanosecond.
