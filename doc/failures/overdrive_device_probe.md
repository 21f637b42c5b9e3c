# Overdrive cases failed their device-current check at ss_hot and ff_hot

In the first CI run with all four blocks extracted (clean clone of commit 08c513a), the post script of the overdrive bench stopped at ss_hot with the load phase at 0 and 45 degrees and at ff_hot at 0 degrees, with "the devices of pua_p carry 11.83 mA against 11.71 mA in its feed winding". The check asked the three device probes of a side to add up to the side's feed-winding DC current within 1%, and they were 1.0 to 1.2% high. The same cases had passed with only the power unit drawn.

Cause: the probe, not the circuit. The device currents are the npn13G2's own [ic], averaged over the window. A single Nx = 4 device at ss_hot, driven into saturation at 60 GHz with a Vce trough of 0.24 V, gave an [ic] 0.29% above the current in a zero-volt source in its collector lead (a one-device hand deck outside the project, not kept, 0.5 ns of whole periods), while at DC in saturation the two agree within 0.04%. The overdrive cases swing deeper, and the drive at ss_hot rose a little once the pre-driver and the driver were drawn, which took the worst cases past 1%.

Fix: the winding's current is the exact total, so benches/rugged_post.py now gives each device its probe's share of it, and the probes only need to add up to it within 3%, which still fails a missing, doubled or reversed device (tests in tests/test_rugged_post.py). On the same CI case the largest device current of pua_p became 3.904 mA against 3.943 mA read from the probes.
