# Extracted power unit detuned the splitter and the balun

The margin of attempt 1 (doc/margin.rst) assumed that the extracted power unit would cost about 0.5 dB. With the drawn Nx = 4 unit extracted and the networks of attempt 1 unchanged, the sp bench gave 14.34, 12.97 and 15.18 dB at tt, ss_hot and ff_cold, against 15.80, 14.15 and 16.99 dB on the Nx = 4 schematic (`signoff sim` sp with `--schematic`). Folding the drawn wiring's inductance and resistance into the splitter, the balun and the emitter coils took the gain to 13.95, 12.79 and 14.55 dB and the droop at ff_cold to 2.98 dB, 0.02 dB from its row (`build/work/retune/base_sp` and `fold_sp`, five corners each).

Cause: the extraction adds about 15 fF from each collector to ground, 6.6 fF from collector to emitter, and 11 to 15 fF on each base node and on the base feed, and the folded wiring adds series inductance at the collectors and the bases. Both pull the balun's primary and the splitter's secondaries below 60 GHz. The gain peak hardly moved, while the 60 GHz gain fell and the droop grew at the fast corners.

Fix: the balun (primary halves 47 to 34.8 pH, trim 16 to 27 fF, output 55 to 40 fF, k 0.75 to 0.77) and the splitter (lp 160.4 pH, ls 48.53 pH, k 0.720, cp 11.94 fF, cs 5.797 fF) were refitted at the five corners with the unit extracted and the wiring folded. The sp bench now gives 13.80 dB at ss_hot with 1.45 dB of spread to tt, droop at most 2.19 dB and return loss at least 12.20 dB (`build/work/retune/final_sp`). The wiring values are parameters (`lfeed`, `lbus`, `lemit` and their resistances), so a changed floor plan needs only a new estimate and another fit.

On the one-emitter schematic unit these refitted networks missed the droop row at ff_hot and ff_cold (3.55 and 3.65 dB, `build/work/retune/final_sp_onemitter_schematic`), so they were committed together with the layout key of the drawn unit in `signoff/bilkora.toml`. The values above were refitted twice more, for the one-row floor plan and for the crossing of slow bipolars and fast passives (doc/margin.rst).
