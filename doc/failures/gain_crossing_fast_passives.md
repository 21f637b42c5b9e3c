# Gain under 12 dB where slow bipolars meet fast passives at 85 C

`make crossings` on bbb296a, the first run with passives crossed against the bipolars at the supply and temperature ends (`doc/crossings_run.rst`), gave 11.58 dB at 60 GHz for slow bipolars (hbt wcs, MOS ss) with fast passives (res and cap bcs) at 1.14 V and 85 C, and 11.71 dB at 1.26 V and 85 C, under the specification's 12 dB. Every other held row held at all twelve crossings. The earlier crossing run had crossed the passives at 1.2 V and 27 C only, where the gain kept 0.27 dB.

Status: not mended. Three attempts reached 12 dB at the crossing, and each missed other rows, so the netlists are still those of bbb296a and the row stands in `signoff/pending` under `crossings:gain`.

## Cause

Every tank is tuned with cap_cmim, which is 10% under nominal at cap bcs, and the networks were fitted so that ss_hot (slow bipolars with slow passives) peaks at 60 GHz exactly. With fast passives the peak moves to 65 GHz and 60 GHz falls on its lower skirt. The interstage primary carries most of it: its cmim alone at the bcs value takes ss_hot from 13.68 to 11.76 dB (sp bench), because the pre-driver's voltage gain follows that tank (5.73 dB at ss_hot, 3.14 dB at the crossing, from AC node voltages at 60 GHz).

The repair cannot simply add gain. The same fast passives come with fast bipolars at ff_hot and ff_cold. From the crossing at 1.14 V and 85 C to ff_cold the gain rises by 4.7 dB, 3.8 dB of it from the bipolar corner alone, and it sits in the driver's voltage gain (9.66 dB at the crossing, 13.23 dB at ff_cold), whose load follows the power units' input resistance and so fT. Moving the networks on the passives' axis moves the crossing and the fast corners together. Every dB gained at the crossing therefore reaches the fast corners, where three large-signal rows sit near their limits on the old netlist: ic_shift at ff_cold (89.4%, listed as out of reach, and a change that worsens it past 98.3%, a tenth, is not kept), the RF supply with the reference's power at tt (116.9 mW against 120 mW), and the drift of vb under +6 dBm into 3:1 (0.457 mV at ss_hot against 0.5 mV).

## Attempts

Each search was Nelder-Mead (scipy, fixed start, a scratch script that is not kept) on the sp bench at the five corners and the eight crossings at the supply and temperature ends, all four blocks extracted. It maximised the least gain at 60 GHz over those thirteen cases, with droop and return-loss floors at the five corners, K and delta everywhere, the gain at tt held to 15.6 to 16 dB, and the power units' AC drive and junction swing at ff_cold held near the old netlist's. The large-signal rows were then run on the result: the power bench at tt, ss_hot and ff_cold (at all five corners for attempts 1 and 2), and the VSWR and overdrive benches at the 24 cases that CI holds (attempts 1 and 3).

| | Attempt 1 (cebe67c) | Attempt 2 | Attempt 3 |
|---|---|---|---|
| Refitted | interstage, splitter, input balun tuning, balun trims (20 to 29.3 fF), pre-driver and driver coils | the same, balun kept | interstage, splitter and input balun tuning only |
| Gain at the crossing, 1.14 V and 85 C | 12.55 dB | 12.34 dB | 12.20 dB |
| ic_shift at ff_cold | 95.3% | 103.6% | 100.6% |
| RF supply at tt | 114.7 mW | 118.3 mW | 116.2 mW |
| Rows missed | vswr_settled_base 1.28 uA and overdrive_settled_vb 0.84 mV at ff_hot, phase 0; overdrive_settled_vb 0.55 mV at ss_hot, phase 45 | active_reference (121.9 mW) and the ic_shift bound; the VSWR and overdrive benches were not run | overdrive_settled_vb 0.61 mV at ff_hot, phase 0, and 0.57 mV at ss_hot, phase 45 |

Attempt 1 was committed, run through `make crossings` (every held row held, least gain 12.55 dB), `make stability` and `signoff run signoff/bilkora.toml`, and reverted in 51be34d. Its larger balun trims give the power units a load that drifts more under mismatch at ff_hot: with the old balun and attempt 1's other parts, the two ff_hot rows came back to 0.48 uA and 0.39 mV, but the crossing fell to 12.15 dB and overdrive_settled_vb missed at ss_hot (0.60 mV, phase 45). Attempts 2 and 3 were run on scratch copies of the netlist with the same decks (sp and power benches through `bilkora.spice.bench_deck`, VSWR and overdrive through `bilkora.ruggedness.deck`). In every fit the power units' small-signal drive understated what the power bench saw at ff_cold, so the proxies held in the search did not hold ic_shift.

## Best figure and what was not tried

The best gain at the crossing was 12.55 dB (attempt 1), not kept. The netlists give 11.58 dB. No search held the power, VSWR and overdrive benches themselves (one to four minutes a case), and the levers outside the networks (the bias, the power units' size, or another structure) were not tried.
