# Bilkora

Bilkora is a 60 GHz power amplifier hard macro on IHP SG13G2, the output stage of a short-range burst-mode transmitter between accelerator modules. It comes in two versions built from the same four drawn cells. The two-way (bilkora) takes 0 dBm from a 50 ohm single-ended input and delivers at least 10 dBm into 50 ohm through three degenerated differential common-emitter stages of npn13G2 and a two-way parallel combining balun. The four-way (bilkora4), for longer links, runs two copies of the two-way's active chain between an input balun with two secondaries and a four-way combining balun, and delivers at least 13 dBm. A single-Vbe mirror biases every stage from a bench reference proportional to absolute temperature (3 mA at 27 C, 6 mA for the four-way's two joined bias blocks), and a SystemVerilog sequencer fast-charges the bias on the enable edge, so the amplifier sleeps below 1 uA between bursts and wakes in a few nanoseconds. Its four active blocks, the pre-driver, the driver, the bias block and the power unit (placed twice in the two-way, four times in the four-way), are drawn by short gdstk scripts in layout/, and every bench simulates them extracted. A Verilog-A envelope model (model/bilkora_pa.va), fitted to the transistors at each corner, covers gain, compression, supply current and wake-up for system simulation.

The two-way:

```
                vcc            vcc              vcc                  vcc
                 |ct            |ct              |ct                  |ct
rfin -[inbalun]=[pre]=[interstage]=[driver]=[splitter]=+=[pu a]=+=[balun]- rfout
          |ct            |ct                 |ct  |ct   \=[pu b]=/
          +------ vb ----+---------- vb -----+----+-- [bias] <- iref (bench, 3 mA at 27 C, PTAT)
                                                    fc |  | pd
         en, clk, count[3:0] -> [sequencer] -> ready          (vlogic domain)
```

The four-way (doc/four_way.rst), with the two-way's ports and sequencer:

```
                        +=[pre]=[interstage]=[driver]=[splitter]=+=[pu a1]=+
rfin -[inbalun4]========|                                        \=[pu b1]=|=[balun4]- rfout
                        +=[pre]=[interstage]=[driver]=[splitter]=+=[pu a2]=|
                                                                 \=[pu b2]=+
        [bias] || [bias] <- iref (bench, 6 mA at 27 C, PTAT), vb joined     fc, pd from the one sequencer
```

## Results

The tables are the ones printed by `signoff run` in `.ci/run` on a clean clone of commit 59c2fac (2026-12-22), with an empty HOME. CI took 22 min 32 s of wall time on 8 cores, with 394 pytest tests passed; signoff/bilkora4.toml took about 7 min of it. A second run on e741bfb, which changed only the README and docs, gave the same figures and verdicts in 24 min 19 s. Every transistor row was simulated with the four drawn blocks extracted (pre-driver, driver, bias block and power unit, capacitance only, with the drawn wiring's inductance and resistance folded into the lumped parts outside them, doc/layout.rst) and the windings, coils and feeds as schematics. The model rows compare the envelope model, fitted in the same bench at each corner, with that amplifier. The sequencer's rows come from its RTL in Icarus and from the kit's stock OpenROAD flow (routed netlist, slow and fast corners). The VSWR and overdrive rows (3:1 loads at 0 and +6 dBm in, doc/ruggedness.rst) run at ss_hot, ff_hot and ff_cold on the four load phases that bind in the full sweep of `make ruggedness`. signoff/bilkora.toml ended SIGNOFF OPEN, with its one failing row, ic_shift, on signoff/pending and recorded as out of reach after three attempts, and signoff/bilkora4.toml, pre.toml, driver.toml, bias.toml and pu.toml ended SIGNOFF PASS. Rows marked stretch gate nothing. Outside CI, `make crossings` on bbb296a (doc/crossings_run.rst) misses the specification's 12 dB gain with slow bipolars and fast passives at 85 C (11.58 dB at 1.14 V, 11.71 dB at 1.26 V). That miss stands in signoff/pending as crossings:gain after three refits of the networks (doc/failures/gain_crossing_fast_passives.md).

### Two-way (signoff/bilkora.toml)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Small-signal gain at 60 GHz | at least 12 | 13.682 | dB | ss_hot | 13.682 | 16.324 | met | extracted blocks |
| Peak gain less the least gain from 57 to 64 GHz | at most 3 | 0.85343 | dB | ss_hot | 0.59879 | 0.85343 | met | extracted blocks |
| Rollett K, least from 1 to 120 GHz | at least 1 | 7.7858 |  | ff_cold | 7.7858 | 12.451 | met | extracted blocks |
| \|delta\|, greatest from 1 to 120 GHz | at most 1 | 0.94573 |  | ss_cold | 0.94572 | 0.94573 | met | extracted blocks |
| Output at 60 GHz with 0 dBm input, slow, 1.14 V, 85 C | at least 10 | 12.647 | dBm | ss_hot | 12.647 | 12.647 | met | extracted blocks |
| Output at 60 GHz with 0 dBm input, typical | at least 10 | 14.17 | dBm | tt | 14.17 | 14.17 | met | extracted blocks |
| Output at 60 GHz with 0 dBm input, every corner | at least 10 | 12.647 | dBm | ss_hot | 12.647 | 15.04 | met | extracted blocks |
| Enable edge to every RF collector current within 5% of settled | at most 25 | 3.2638 | ns | ff_hot | 1.4134 | 3.2638 | met | extracted blocks |
| RF-supply sleep current, bench reference off | at most 1 | 0.026903 | uA | ff_hot | 0.026903 | 0.026903 | met | extracted blocks |
| Active RF-supply power with 0 dBm input | at most 120 | 113.32 | mW | tt | 113.32 | 113.32 | met | extracted blocks |
| Small-signal gain at 60 GHz over mismatch | at least 12 | 15.056 | dB | tt sample 2 | 15.056 | 15.697 | met | extracted blocks |
| Envelope model's 60 GHz gain against the transistors | at most 0.5 | 0.0728 | dB | ss_cold | 0.02473 | 0.0728 | met | model against extracted blocks |
| Failures of the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Unknown outputs of the sequencer in the reset test | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Routing and DRC violations of the sequencer's flow | at most 0 | 0 |  | tt | 0 | 0 | met | routed gate netlist |
| Worst setup or hold slack of the sequencer, slow corner, 5% derate | at least 0 | 0.2443 | ns | tt | 0.2443 | 0.2443 | met | routed gate netlist |
| Worst setup or hold slack of the sequencer, fast corner, 5% derate | at least 0 | 0.0743 | ns | tt | 0.0743 | 0.0743 | met | routed gate netlist |
| Peak power-added efficiency at 60 GHz, typical | at least 10 | 26.109 | % | tt | 26.109 | 26.109 | met (stretch) | extracted blocks |
| Input return loss, least from 57 to 64 GHz | at least 10 | 11.487 | dB | ss_cold | 11.487 | 13.454 | met (stretch) | extracted blocks |
| Peak collector-emitter voltage with 0 dBm input | no limit | 2.1506 | V | tt | 1.8299 | 2.4651 | measured (stretch) | extracted blocks |
| Power units' amplitude imbalance at 60 GHz, standard deviation | no limit | 0.49046 | dB | tt, sigma of 10 samples | 0.49046 | 0.49046 | measured (stretch) | extracted blocks |
| Power units' phase imbalance at 60 GHz, standard deviation | no limit | 2.218 | deg | tt, sigma of 10 samples | 2.218 | 2.218 | measured (stretch) | extracted blocks |
| Combining efficiency of the two power units at 60 GHz, mean | no limit | 0.99886 |  | tt, mean of 10 samples | 0.99886 | 0.99886 | measured (stretch) | extracted blocks |
| Peak collector-base voltage of a power-unit device, 0 dBm into 3:1, the vbc_max of the model card SPICE-Parameter HBT-Transistor (nom.) | at most 5.1 | 1.9706 | V | ff_cold phase=0 | 0.96933 | 1.9706 | met | extracted blocks |
| Largest DC collector current of a power-unit device, 0 dBm into 3:1, the collector tab's electromigration limit (Power unit layout, Electromigration) | at most 12 | 9.0191 | mA | ff_cold phase=180 | 4.6379 | 9.0191 | met | extracted blocks |
| Output of the late 20-period window less the early one, 5.5 ns before, 0 dBm into 3:1 | at least -0.05, at most 0.05 | 0.016974 | dB | ff_cold phase=180 | -0.00032054 | 0.016974 | met | extracted blocks |
| vb of the late 20-period window less the early one, 0 dBm into 3:1 | at least -0.5, at most 0.5 | -0.12921 | mV | ff_hot phase=0 | -0.12921 | 0.10845 | met | extracted blocks |
| Least DC base current of a power-unit group, late window less early, 0 dBm into 3:1 | at least -1, at most 1 | 0.34194 | uA | ff_cold phase=180 | -0.1626 | 0.34194 | met | extracted blocks |
| Least DC base current of a power-unit group, 0 dBm into 3:1 | no limit | 24.536 | uA | ss_hot phase=0 | -9.2159 | 33.701 | measured (stretch) | extracted blocks |
| Largest shift of a power-unit group's DC base node from its undriven value, 0 dBm into 3:1 | no limit | 2.5734 | mV | ss_hot phase=0 | 1.0167 | 6.0216 | measured (stretch) | extracted blocks |
| Peak collector-emitter voltage of a power-unit device, 0 dBm into 3:1 | no limit | 2.1852 | V | ss_hot phase=0 | 1.7173 | 2.7977 | measured (stretch) | extracted blocks |
| RF-supply power, 0 dBm into 3:1 | no limit | 91.017 | mW | ss_hot phase=0 | 91.017 | 162.36 | measured (stretch) | extracted blocks |
| 60 GHz power delivered into the load, 0 dBm into 3:1 | no limit | 12.266 | dBm | ss_hot phase=0 | 10.206 | 13.659 | measured (stretch) | extracted blocks |
| Peak Vce above the model card's fitted 2.0 V or least Vce below its 0.4 V, so the case is an extrapolation (1), 0 dBm into 3:1 | no limit | 1 |  | ss_hot phase=0 | 0 | 1 | measured (stretch) | extracted blocks |
| Peak collector-base voltage of a power-unit device, +6 dBm into 3:1, the vbc_max of the model card SPICE-Parameter HBT-Transistor (nom.) | at most 5.1 | 2.8386 | V | ff_cold phase=0 | 1.3501 | 2.8386 | met | extracted blocks |
| Largest DC collector current of a power-unit device, +6 dBm into 3:1, the collector tab's electromigration limit (Power unit layout, Electromigration) | at most 12 | 11.729 | mA | ff_cold phase=180 | 3.904 | 11.729 | met | extracted blocks |
| Output of the late 20-period window less the early one, 5.5 ns before, +6 dBm into 3:1 | at least -0.05, at most 0.05 | 0.01219 | dB | ff_cold phase=180 | -0.0025152 | 0.01219 | met | extracted blocks |
| vb of the late 20-period window less the early one, +6 dBm into 3:1 | at least -0.5, at most 0.5 | 0.45747 | mV | ss_hot phase=0 | -0.27294 | 0.45747 | met | extracted blocks |
| Least DC base current of a power-unit group, late window less early, +6 dBm into 3:1 | at least -1, at most 1 | 0.57732 | uA | ff_hot phase=180 | -0.19936 | 0.57732 | met | extracted blocks |
| Least DC base current of a power-unit group, +6 dBm into 3:1 | no limit | 69.139 | uA | ss_hot phase=0 | -32.124 | 82.984 | measured (stretch) | extracted blocks |
| Largest shift of a power-unit group's DC base node from its undriven value, +6 dBm into 3:1 | no limit | 27.868 | mV | ss_hot phase=0 | 1.1005 | 33.904 | measured (stretch) | extracted blocks |
| Peak collector-emitter voltage of a power-unit device, +6 dBm into 3:1 | no limit | 2.4595 | V | ss_hot phase=0 | 2.0398 | 3.6705 | measured (stretch) | extracted blocks |
| RF-supply power, +6 dBm into 3:1 | no limit | 86.715 | mW | ss_hot phase=0 | 86.715 | 221.35 | measured (stretch) | extracted blocks |
| 60 GHz power delivered into the load, +6 dBm into 3:1 | no limit | 13.921 | dBm | ss_hot phase=0 | 12.669 | 15.776 | measured (stretch) | extracted blocks |
| Peak Vce above the model card's fitted 2.0 V or least Vce below its 0.4 V, so the case is an extrapolation (1), +6 dBm into 3:1 | no limit | 1 |  | ss_hot phase=0 | 1 | 1 | measured (stretch) | extracted blocks |
| largest gap between a stage side's collector current at the operating point and at the end of an 80 ns power-up from zero; the operating point recovers by gmin stepping at most corners (doc/failures/op_temperature_nan.md) | at most 1 | 0.023361 | % | ff_cold | 0.011353 | 0.023361 | met | extracted blocks |
| Ring-down 1 ns after a kick against its first 0.3 ns, at each centre tap, each unit's p against n base, and unit a's bases against unit b's | at most 0.1 | 0.00061936 |  | ff_cold | 0.00056721 | 0.00061936 | met | extracted blocks |
| Output of the last 20-period window less the one before | at least -0.05, at most 0.05 | 0.00057516 | dB | ff_cold | -0.00015704 | 0.00057516 | met | extracted blocks |
| Least DC base current of a power-unit device under drive | at least 0 | 2.9367 | uA | ff_cold | 2.9367 | 27.518 | met | extracted blocks |
| Peak Vce with 0 dBm input above the model card's fitted 2.0 V or least Vce below its 0.4 V, so the case is an extrapolation (1) | no limit | 1 |  | tt | 0 | 1 | measured (stretch) | extracted blocks |
| Largest shift of a side's DC collector current under drive | at most 25 | 89.378 | % | ff_cold | 16.331 | 89.378 | missed | extracted blocks |
| Largest deviation of a side's undriven DC collector current from its tt value scaled with the reference (proportional to absolute temperature) | at most 10 | 6.4646 | % | ss_hot | 0.01472 | 6.4646 | met | extracted blocks |
| Active RF-supply power with 0 dBm input plus the bench reference's power from a 1.2 V bias supply | at most 120 | 116.92 | mW | tt | 116.92 | 116.92 | met | extracted blocks |
| Output at 60 GHz with 0 dBm input over mismatch, mean less three standard deviations | at least 10 | 13.791 | dBm | tt, 3sigma of 10 samples | 13.791 | 14.541 | met (stretch) | extracted blocks |
| Output at 60 GHz with 0 dBm input, each mismatch sample (for the datasheet's spread) | no limit | 14.283 | dBm | tt sample 1 | 13.959 | 14.342 | measured (stretch) | extracted blocks |
| Active RF-supply power with 0 dBm input over mismatch, every sample | at most 120 | 118.17 | mW | tt sample 7 | 111.55 | 118.17 | met (stretch) | extracted blocks |
| Enable edge to every RF collector current within 5% of settled, over mismatch | at most 25 | 2.0824 | ns | tt sample 10 | 1.9233 | 2.0824 | met (stretch) | extracted blocks |
| Fast-charge length, count tied to 0, en just before and just after a clk edge | no limit | 15.128 | ns | tt | 10.295 | 15.183 | measured (stretch) | extracted blocks |
| vb less its settled value when fast-charge is released | no limit | 1.5187 | mV | tt | 1.3304 | 3.0214 | measured (stretch) | extracted blocks |
| Enable edge to vb within 2 mV of its settled value | no limit | 15.706 | ns | tt | 13.305 | 16.819 | measured (stretch) | extracted blocks |
| Envelope model's own 60 GHz gain, the specification's 12 dB | at least 12 | 13.613 | dB | ss_hot | 13.613 | 16.274 | met | model |
| Envelope model's output at 0 dBm in less the transistors' drive sweep | no limit | -0.023507 | dB | tt | -0.064295 | 0.017804 | measured (stretch) | model against extracted blocks |
| Envelope model's RF-supply current at 0 dBm in against the transistors' drive sweep | no limit | 2.9241 | % | tt | 1.6213 | 4.0061 | measured (stretch) | model against extracted blocks |
| Envelope model's enable edge to supply current within 5% of settled | no limit | 2.34 | ns | tt | 1.84 | 3.1 | measured (stretch) | model |
| Unknown outputs of the routed gate netlist in the reset test | at most 0 | 0 |  | tt | 0 | 0 | met | routed gate netlist |

### Four-way (signoff/bilkora4.toml)

The four-way's rows are the project's own (doc/four_way.rst). Its sp, power, wake, sleep and kick benches ran at the five corners and its mismatch and power benches at tt over ten samples, with the same four drawn blocks extracted.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Output at 60 GHz with 0 dBm input, slow, 1.14 V, 85 C | at least 13 | 15.295 | dBm | ss_hot | 15.295 | 15.295 | met | extracted blocks |
| Output at 60 GHz with 0 dBm input, every corner | no limit | 17.137 | dBm | tt | 15.295 | 18.202 | measured (stretch) | extracted blocks |
| Small-signal gain at 60 GHz | at least 12 | 16.285 | dB | ss_hot | 16.285 | 19.598 | met | extracted blocks |
| Peak gain less the least gain from 57 to 64 GHz | at most 3 | 1.194 | dB | ss_cold | 0.3142 | 1.194 | met | extracted blocks |
| Rollett K, least from 1 to 120 GHz | at least 1 | 6.5702 |  | ff_cold | 6.5702 | 11.076 | met | extracted blocks |
| \|delta\|, greatest from 1 to 120 GHz | at most 1 | 0.94253 |  | ss_cold | 0.94251 | 0.94253 | met | extracted blocks |
| Input return loss, least from 57 to 64 GHz | at least 10 | 16.148 | dB | ff_cold | 16.148 | 22.064 | met (stretch) | extracted blocks |
| Active RF-supply power with 0 dBm input | at most 240 | 226.39 | mW | tt | 226.39 | 226.39 | met | extracted blocks |
| Active RF-supply power with 0 dBm input plus the bench reference's power from a 1.2 V bias supply | no limit | 233.59 | mW | tt | 233.59 | 233.59 | measured (stretch) | extracted blocks |
| Active RF-supply power with 0 dBm input, each mismatch sample | no limit | 223.5 | mW | tt sample 1 | 220.5 | 237.88 | measured (stretch) | extracted blocks |
| RF-supply sleep current, bench reference off | at most 1 | 0.053805 | uA | ff_hot | 0.053805 | 0.053805 | met | extracted blocks |
| RF-supply sleep current, bench reference off, every corner, so that no chain wakes alone | no limit | 0.0009938 | uA | tt | 0.00015926 | 0.053805 | measured (stretch) | extracted blocks |
| Enable edge to every RF collector current within 5% of settled | at most 25 | 3.2978 | ns | ff_hot | 1.4226 | 3.2978 | met | extracted blocks |
| Least DC base current of a power-unit device under drive | at least 0 | 2.7931 | uA | ff_cold | 2.7931 | 26.575 | met | extracted blocks |
| Output of the last 20-period window less the one before | at least -0.05, at most 0.05 | 0.00058573 | dB | ff_cold | -6.9557e-05 | 0.00058573 | met | extracted blocks |
| Ring-down 1 ns after a kick against its first 0.3 ns, at chain 1's centre taps, each unit's p against n base, its units against each other and the chains against each other | at most 0.1 | 0.0004771 |  | ff_cold | 0.00037831 | 0.0004771 | met | extracted blocks |
| Largest shift of a side's DC collector current under drive | no limit | 42.749 | % | tt | 14.014 | 92.756 | measured (stretch) | extracted blocks |
| Largest deviation of a side's undriven DC collector current from its tt value scaled with the reference | no limit | 0.0023117 | % | tt | 0.0023117 | 6.4785 | measured (stretch) | extracted blocks |
| Peak Vce with 0 dBm input above the model card's fitted 2.0 V or least Vce below its 0.4 V, so the case is an extrapolation (1) | no limit | 1 |  | tt | 0 | 1 | measured (stretch) | extracted blocks |
| Combining efficiency of the four power units at 60 GHz, mean over mismatch | no limit | 0.99319 |  | tt, mean of 10 samples | 0.99319 | 0.99319 | measured (stretch) | extracted blocks |
| Largest less least amplitude of the four power units against their mean at 60 GHz, each mismatch sample | no limit | 0.81701 | dB | tt sample 1 | 0.55931 | 1.6947 | measured (stretch) | extracted blocks |
| Largest less least phase of the four power units against their mean at 60 GHz, each mismatch sample | no limit | 5.7568 | deg | tt sample 1 | 1.9121 | 13.71 | measured (stretch) | extracted blocks |

### Drawn blocks

Each drawn block alone (signoff/NAME.toml): DRC zero errors and LVS a match for all four, and one project row on the block at the five corners.

| Block | Area (um2) | Extracted wiring (fF) |
|---|---|---|
| pre-driver | 1350 | 51.1 |
| driver | 2930 | 94.8 |
| bias block | 3046 | 91.8 |
| power unit | 8206 | 202.8 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| 60 GHz operating power gain of the pre-driver from the input balun into the interstage, in the whole chain with the drawn wiring folded in; the least figure of its schematic with the wire loads the networks were fitted with (0.71 dB at ff_hot) less 0.5 dB for drawn wiring, rounded down (doc/layout.rst) | at least 0.2 | 0.78496 | dB | ff_hot | 0.78496 | 2.6899 | met | extracted pre-driver |
| 60 GHz operating power gain of the driver from the interstage into the splitter, in the whole chain with the drawn wiring folded in; the least figure of its schematic with the wire loads the networks were fitted with (8.54 dB at ss_hot) less 0.5 dB for drawn wiring, rounded down (doc/layout.rst) | at least 8 | 8.3355 | dB | ss_hot | 8.3355 | 10.899 | met | extracted driver |
| Time from the enable edge until vb stays within 2 mV of its final value, with the whole core loading vb. The limit is the specification's 25 ns from enable to settled, which the bias block alone must not use up | at most 25 | 14.753 | ns | ff_hot | 3.4731 | 14.753 | met | extracted bias block |
| 60 GHz operating power gain of one power unit into its share of the balun, the budget's 7 dB a stage | at least 7 | 7.5964 | dB | ss_hot | 7.5964 | 9.7092 | met | extracted power unit |

All five planted faults were caught in that run: the cold end of power unit b's output secondary tied to vcc (sleep row, 530 mA at ff_hot), the interstage's coupling entered as 0.580 instead of 0.850 (the model's own gain row, 11.09 dB at ss_hot), an off-by-one compare in the sequencer's counter (its testbench, 182 failures), an unconnected base in the power unit's layout (LVS of signoff/pu.toml), and the four-way's power unit b2 wound with the other sense (its output row, 9.64 dBm at ss_hot).

## Set-up and use

Two commands do everything on a fresh machine with the tools below. Both install the Python packages of requirements.txt when one of them does not import, and both take the tools' places from `$PDK_ROOT`, `$PYTHON_EXE` and `$FLOW_HOME`, or the same defaults as `.ci/run` (/opt/pdk, /opt/eda/bin/python3, /opt/orfs/flow).

| Command | What it does |
|---|---|
| `make` | compiles the sequencer and the envelope model, draws the four active blocks, then runs at the typical corner the two-way's sp, power, sleep and wake benches, the model's fit, the sequencer's testbench and its flow, and the four-way's sp, power, sleep, wake and kick benches, and prints their figures |
| `make test` | what CI runs: pytest, then `signoff run` on each configuration in signoff/ |

The project needs these tools of the machine image, which no registry serves:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only `SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means that everything that failed is on signoff/pending |
| ngspice 45 with the SG13G2 kit under `$PDK_ROOT` | every bench |
| Icarus Verilog | the sequencer's testbench and reset test, and the sequencer in the wake bench (d_cosim) |
| OpenVAF | compiles the envelope model for ngspice |
| OpenROAD flow scripts at `$FLOW_HOME`, with Yosys, OpenROAD and KLayout | the sequencer's flow (flow/run.sh) |
| KLayout's Python (`$PYTHON_EXE`) | IHP's PCells of the drawn blocks' devices |
| Magic and Netgen | the drawn blocks' extraction and LVS, run by `signoff` |

The Python packages are in requirements.txt (numpy, scipy, scikit-rf, gdstk, matplotlib, pytest). All of them are served by PyPI.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws build/gds/pre.gds, driver.gds, pu.gds and bias.gds |
| `make tables` | npn13G2 sizing tables (tables/, doc/tables.rst) |
| `make stability` | the emitter-coil search on each stage of both versions at every corner, on the schematics and with the drawn blocks extracted (doc/stability.rst) |
| `make schematic` | the main benches and the model's fit with every block as its schematic, for the datasheet's schematic table |
| `make datasheet` | the plots of doc/datasheet.rst, from both versions with the drawn blocks extracted and from the two-way's mismatch samples and model cards of the latest `signoff run` |
| `make four-way-sweep` | the four-way's drive sweep and PAE and the envelope model's fit to it at every corner, into doc/four_way_sweep.rst |
| `make crossings` | the short benches and the power bench at twelve crossings of the specification's ranges, into doc/crossings_run.rst; exits non-zero on a held row's miss |
| `make ruggedness` | the VSWR and overdrive benches at eight load phases, five corners and both drive levels, and overdrive into 50 ohm, with the drawn blocks extracted (doc/ruggedness.rst) |

## Where things are

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, bilkora_core and bilkora4_core at the top |
| layout/ | one gdstk script a drawn block, the drawing helpers they share, the wire estimates and the layout plot |
| rtl/ | the sequencer |
| tb/ | the sequencer's testbench, reset test and their script |
| flow/ | the sequencer's OpenROAD flow script, constraints and settings |
| model/ | the Verilog-A envelope model |
| benches/ | ngspice decks and their post scripts |
| bilkora/ | condensation and stability routine, combining efficiency, the envelope model's fit, tables, datasheet, crossings, ruggedness sweep |
| signoff/ | the configurations of both versions and of the four drawn blocks, the locked limits and the pending list |
| doc/ | datasheet, design notes, design review, failure notes |
| tests/ | pytest, with tests/cases/ for inputs written here and tests/faults/ for the planted faults |

Every part of the specification is built. Every row that is not met is listed in signoff/pending with its reason and best figure, and `.ci/run` prints that list. The one binding or project row open is ic_shift, missed after three recorded attempts, which the row names as out of reach (doc/ic_shift.rst). Every row of the four-way is met.
