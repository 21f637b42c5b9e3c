# Splitter coupling that no real transformer has

After the power unit moved to one row of Nx = 4 devices a side, its base feed came to 23.2 pH and 0.249 ohm a side (`layout/estimate.py`), against 5 pH before, and the splitter was refitted with that feed in series. The coordinate search on the sp bench pushed the splitter's coupling to its bound of 0.85 and gave 13.85 dB at ss_hot with every sp row met. The power and kick benches then stopped at every corner with "Timestep too small" a few picoseconds into the transient (`signoff sim` power and kick, five corners, power unit extracted).

Cause: the splitter is six half-windings. With each secondary half coupled to each primary half by k (1 + 0.4) / 2 and the two secondaries to each other by 0.21, the coupling matrix has a negative eigenvalue once k passes about 0.81 (-0.086 at 0.85). Such a transformer stores negative energy for some current pattern, so it is not passive. The AC analysis still solves it and the sp bench reads plausible figures, but the transient grows without bound.

Fix: the search was run again with the splitter's k held to 0.78 (least eigenvalue 0.05). It gave lp 216.5 pH, ls 35.95 pH, k 0.78, cp 13.06 fF, cs 9.09 fF and a 20 fF balun trim, with 13.87 dB at ss_hot, and every transient bench runs again. The other three networks were checked the same way (least eigenvalues 0.21 to 0.32).
