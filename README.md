# Bilkora

Bilkora is a 60 GHz power amplifier hard macro on IHP SG13G2, the output stage of a short-range burst-mode transmitter between accelerator modules. It takes 0 dBm from a 50 ohm single-ended input and delivers at least 10 dBm into 50 ohm through three degenerated differential common-emitter stages of npn13G2 and a two-way parallel combining balun. A single-Vbe mirror biases every stage from a bench reference proportional to absolute temperature (3 mA at 27 C), and a SystemVerilog sequencer fast-charges the bias on the enable edge, so the amplifier sleeps below 1 uA between bursts and wakes in a few nanoseconds. Its four active blocks, the pre-driver, the driver, the bias block and the power unit (placed twice), are drawn by short gdstk scripts in layout/, and every bench simulates them extracted. A Verilog-A envelope model (model/bilkora_pa.va), fitted to the transistors at each corner, covers gain, compression, supply current and wake-up for system simulation.

```
                vcc            vcc              vcc                  vcc
                 |ct            |ct              |ct                  |ct
rfin -[inbalun]=[pre]=[interstage]=[driver]=[splitter]=+=[pu a]=+=[balun]- rfout
          |ct            |ct                 |ct  |ct   \=[pu b]=/
          +------ vb ----+---------- vb -----+----+-- [bias] <- iref (bench, 3 mA at 27 C, PTAT)
                                                    fc |  | pd
         en, clk, count[3:0] -> [sequencer] -> ready          (vlogic domain)
```

## Results

The tables are the ones printed by `signoff run` in `.ci/run` on a clean clone of commit 705db96 (2026-12-22), with an empty HOME. CI took 25 min 52 s of wall time on 8 cores, with 296 pytest tests passed. Every transistor row was simulated with the drawn power unit extracted (capacitance only, with the drawn wiring's inductance and resistance folded into the lumped parts outside the core, doc/layout.rst) and every other block as its schematic. The model rows compare the envelope model, fitted in the same bench at each corner, with that amplifier. The sequencer's rows come from its RTL in Icarus and from the kit's stock OpenROAD flow (routed netlist, slow and fast corners). The VSWR and overdrive rows (3:1 loads at 0 and +6 dBm in, doc/ruggedness.rst) run at ss_hot, ff_hot and ff_cold on the four load phases that bind in the full sweep of `make ruggedness`. signoff/bilkora.toml ended SIGNOFF OPEN, with its one failing row, ic_shift, on signoff/pending and recorded as out of reach after three attempts, and signoff/pu.toml ended SIGNOFF PASS. Rows marked stretch gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Small-signal gain at 60 GHz | at least 12 | 14.318 | dB | ss_hot | 14.318 | 16.889 | met | extracted power unit |
| Peak gain less the least gain from 57 to 64 GHz | at most 3 | 1.7805 | dB | ff_hot | 0.90716 | 1.7805 | met | extracted power unit |
| Rollett K, least from 1 to 120 GHz | at least 1 | 6.5063 |  | ff_cold | 6.5063 | 11.007 | met | extracted power unit |
| \|delta\|, greatest from 1 to 120 GHz | at most 1 | 0.94573 |  | ss_cold | 0.94572 | 0.94573 | met | extracted power unit |
| Output at 60 GHz with 0 dBm input, slow, 1.14 V, 85 C | at least 10 | 12.881 | dBm | ss_hot | 12.881 | 12.881 | met | extracted power unit |
| Output at 60 GHz with 0 dBm input, typical | at least 10 | 14.156 | dBm | tt | 14.156 | 14.156 | met | extracted power unit |
| Output at 60 GHz with 0 dBm input, every corner | at least 10 | 12.881 | dBm | ss_hot | 12.881 | 14.944 | met | extracted power unit |
| Enable edge to every RF collector current within 5% of settled | at most 25 | 3.3053 | ns | ff_hot | 1.6192 | 3.3053 | met | extracted power unit |
| RF-supply sleep current, bench reference off | at most 1 | 0.027026 | uA | ff_hot | 0.027026 | 0.027026 | met | extracted power unit |
| Active RF-supply power with 0 dBm input | at most 120 | 114.09 | mW | tt | 114.09 | 114.09 | met | extracted power unit |
| Small-signal gain at 60 GHz over mismatch | at least 12 | 15.477 | dB | tt sample 7 | 15.477 | 16.092 | met | extracted power unit |
| Envelope model's 60 GHz gain against the transistors | at most 0.5 | 0.04902 | dB | ss_hot | 0.01806 | 0.04902 | met | model against extracted power unit |
| Failures of the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Unknown outputs of the sequencer in the reset test | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Routing and DRC violations of the sequencer's flow | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer |
| Worst setup or hold slack of the sequencer, slow corner, 5% derate | at least 0 | 0.2443 | ns | tt | 0.2443 | 0.2443 | met | routed sequencer |
| Worst setup or hold slack of the sequencer, fast corner, 5% derate | at least 0 | 0.0743 | ns | tt | 0.0743 | 0.0743 | met | routed sequencer |
| Peak power-added efficiency at 60 GHz, typical | at least 10 | 24.289 | % | tt | 24.289 | 24.289 | met (stretch) | extracted power unit |
| Input return loss, least from 57 to 64 GHz | at least 10 | 12.344 | dB | ff_cold | 12.344 | 13.388 | met (stretch) | extracted power unit |
| Peak collector-emitter voltage with 0 dBm input | no limit | 2.1515 | V | tt | 1.8552 | 2.4468 | measured (stretch) | extracted power unit |
| Power units' amplitude imbalance at 60 GHz, standard deviation | no limit | 0.4924 | dB | tt, sigma of 10 samples | 0.4924 | 0.4924 | measured (stretch) | extracted power unit |
| Power units' phase imbalance at 60 GHz, standard deviation | no limit | 2.2193 | deg | tt, sigma of 10 samples | 2.2193 | 2.2193 | measured (stretch) | extracted power unit |
| Combining efficiency of the two power units at 60 GHz, mean | no limit | 0.99885 |  | tt, mean of 10 samples | 0.99885 | 0.99885 | measured (stretch) | extracted power unit |
| Peak collector-base voltage of a power-unit device, 0 dBm into 3:1, the vbc_max of the model card SPICE-Parameter HBT-Transistor (nom.) | at most 5.1 | 1.9156 | V | ff_cold phase=45 | 1.0153 | 1.9156 | met | extracted power unit |
| Largest DC collector current of a power-unit device, 0 dBm into 3:1, the collector tab's electromigration limit (Power unit layout, Electromigration) | at most 12 | 9.2873 | mA | ff_cold phase=180 | 4.62 | 9.2873 | met | extracted power unit |
| Output of the late 20-period window less the early one, 5.5 ns before, 0 dBm into 3:1 | at least -0.05, at most 0.05 | 0.012199 | dB | ff_cold phase=180 | -0.0021011 | 0.012199 | met | extracted power unit |
| vb of the late 20-period window less the early one, 0 dBm into 3:1 | at least -0.5, at most 0.5 | -0.13211 | mV | ff_cold phase=90 | -0.13211 | 0.10776 | met | extracted power unit |
| Least DC base current of a power-unit group, late window less early, 0 dBm into 3:1 | at least -1, at most 1 | 0.24432 | uA | ff_cold phase=90 | -0.2071 | 0.24432 | met | extracted power unit |
| Least DC base current of a power-unit group, 0 dBm into 3:1 | no limit | 24.35 | uA | ss_hot phase=0 | -10.009 | 35.532 | measured (stretch) | extracted power unit |
| Largest shift of a power-unit group's DC base node from its undriven value, 0 dBm into 3:1 | no limit | 2.8274 | mV | ss_hot phase=0 | 0.94455 | 7.0757 | measured (stretch) | extracted power unit |
| Peak collector-emitter voltage of a power-unit device, 0 dBm into 3:1 | no limit | 2.1866 | V | ss_hot phase=0 | 1.7565 | 2.7662 | measured (stretch) | extracted power unit |
| RF-supply power, 0 dBm into 3:1 | no limit | 91.713 | mW | ss_hot phase=0 | 91.713 | 167.83 | measured (stretch) | extracted power unit |
| 60 GHz power delivered into the load, 0 dBm into 3:1 | no limit | 12.267 | dBm | ss_hot phase=0 | 10.605 | 13.771 | measured (stretch) | extracted power unit |
| Peak Vce above the model card's fitted 2.0 V, so the case is an extrapolation (1), 0 dBm into 3:1 | no limit | 1 |  | ss_hot phase=0 | 0 | 1 | measured (stretch) | extracted power unit |
| Peak collector-base voltage of a power-unit device, +6 dBm into 3:1, the vbc_max of the model card SPICE-Parameter HBT-Transistor (nom.) | at most 5.1 | 2.6541 | V | ff_cold phase=45 | 1.2807 | 2.6541 | met | extracted power unit |
| Largest DC collector current of a power-unit device, +6 dBm into 3:1, the collector tab's electromigration limit (Power unit layout, Electromigration) | at most 12 | 10.952 | mA | ff_cold phase=180 | 4.0546 | 10.952 | met | extracted power unit |
| Output of the late 20-period window less the early one, 5.5 ns before, +6 dBm into 3:1 | at least -0.05, at most 0.05 | 0.011729 | dB | ff_cold phase=0 | 0.00055842 | 0.011729 | met | extracted power unit |
| vb of the late 20-period window less the early one, +6 dBm into 3:1 | at least -0.5, at most 0.5 | 0.34537 | mV | ss_hot phase=0 | -0.18916 | 0.34537 | met | extracted power unit |
| Least DC base current of a power-unit group, late window less early, +6 dBm into 3:1 | at least -1, at most 1 | 0.57365 | uA | ff_hot phase=0 | -0.20457 | 0.57365 | met | extracted power unit |
| Least DC base current of a power-unit group, +6 dBm into 3:1 | no limit | 42.333 | uA | ss_hot phase=0 | -32.749 | 48.812 | measured (stretch) | extracted power unit |
| Largest shift of a power-unit group's DC base node from its undriven value, +6 dBm into 3:1 | no limit | 18.595 | mV | ss_hot phase=0 | 1.306 | 20.118 | measured (stretch) | extracted power unit |
| Peak collector-emitter voltage of a power-unit device, +6 dBm into 3:1 | no limit | 2.3711 | V | ss_hot phase=0 | 1.9806 | 3.4932 | measured (stretch) | extracted power unit |
| RF-supply power, +6 dBm into 3:1 | no limit | 88.4 | mW | ss_hot phase=0 | 88.4 | 206.92 | measured (stretch) | extracted power unit |
| 60 GHz power delivered into the load, +6 dBm into 3:1 | no limit | 13.421 | dBm | ss_hot phase=0 | 12.241 | 15.296 | measured (stretch) | extracted power unit |
| Peak Vce above the model card's fitted 2.0 V, so the case is an extrapolation (1), +6 dBm into 3:1 | no limit | 1 |  | ss_hot phase=0 | 0 | 1 | measured (stretch) | extracted power unit |
| Ring-down 1 ns after a kick against its first 0.3 ns, at each centre tap, each unit's p against n base, and unit a's bases against unit b's | at most 0.1 | 0.0006116 |  | ff_cold | 0.00055095 | 0.0006116 | met | extracted power unit |
| Output of the last 20-period window less the one before | at least -0.05, at most 0.05 | 0.00037429 | dB | ss_cold | -0.00026812 | 0.00037429 | met | extracted power unit |
| Least DC base current of a power-unit device under drive | at least 0 | 2.6052 | uA | ff_cold | 2.6052 | 28.316 | met | extracted power unit |
| Peak Vce with 0 dBm input above the model card's fitted 2.0 V, so the case is an extrapolation (1) | no limit | 1 |  | tt | 0 | 1 | measured (stretch) | extracted power unit |
| Largest shift of a side's DC collector current under drive | at most 25 | 86.724 | % | ff_cold | 19.592 | 86.724 | missed | extracted power unit |
| Largest deviation of a side's undriven DC collector current from its tt value scaled with the reference (proportional to absolute temperature) | at most 10 | 6.6641 | % | ss_hot | 0.01315 | 6.6641 | met | extracted power unit |
| Active RF-supply power with 0 dBm input plus the bench reference's power from a 1.2 V bias supply | at most 120 | 117.69 | mW | tt | 117.69 | 117.69 | met | extracted power unit |
| Output at 60 GHz with 0 dBm input over mismatch, mean less three standard deviations | at least 10 | 13.839 | dBm | tt, 3sigma of 10 samples | 13.839 | 14.487 | met (stretch) | extracted power unit |
| Output at 60 GHz with 0 dBm input, each mismatch sample (for the datasheet's spread) | no limit | 14.115 | dBm | tt sample 1 | 13.93 | 14.281 | measured (stretch) | extracted power unit |
| Active RF-supply power with 0 dBm input over mismatch, every sample | at most 120 | 117.13 | mW | tt sample 7 | 110.8 | 117.13 | met (stretch) | extracted power unit |
| Enable edge to every RF collector current within 5% of settled, over mismatch | at most 25 | 2.0308 | ns | tt sample 10 | 1.9276 | 2.0308 | met (stretch) | extracted power unit |
| Fast-charge length, count tied to 0, en just before and just after a clk edge | no limit | 15.118 | ns | tt | 10.287 | 15.157 | measured (stretch) | extracted power unit |
| vb less its settled value when fast-charge is released | no limit | 1.6687 | mV | tt | 1.5473 | 3.2356 | measured (stretch) | extracted power unit |
| Enable edge to vb within 2 mV of its settled value | no limit | 15.655 | ns | tt | 14.317 | 16.84 | measured (stretch) | extracted power unit |
| Envelope model's own 60 GHz gain, the specification's 12 dB | at least 12 | 14.269 | dB | ss_hot | 14.269 | 16.867 | met | model |
| Envelope model's output at 0 dBm in less the transistors' drive sweep | no limit | -0.027165 | dB | tt | -0.099729 | 0.04686 | measured (stretch) | model against extracted power unit |
| Envelope model's RF-supply current at 0 dBm in against the transistors' drive sweep | no limit | 2.3461 | % | tt | 0.65412 | 3.526 | measured (stretch) | model against extracted power unit |
| Envelope model's enable edge to supply current within 5% of settled | no limit | 2.44 | ns | tt | 1.95 | 3.19 | measured (stretch) | model |
| Unknown outputs of the routed gate netlist in the reset test | at most 0 | 0 |  | tt | 0 | 0 | met | routed gate netlist |

The power unit alone (signoff/pu.toml, drawn and extracted): DRC zero errors, LVS a match, 8206 um2, 202.8 fF of extracted wiring, and the project row on the unit between its drive and its share of the balun:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| 60 GHz operating power gain of one power unit into its share of the balun, the budget's 7 dB a stage | at least 7 | 7.5958 | dB | ss_hot | 7.5958 | 9.7093 | met | extracted power unit |

All four planted faults were caught in that run: a wrong phase of fc on the bias block's charge gate (sleep row, 1313 uA at ff_hot), the pre-driver's ballast bypass drawn a tenth of its size (the model's own gain row, 10.12 dB at ss_hot), an off-by-one compare in the sequencer's counter (its testbench), and an unconnected base in the power unit's layout (LVS).

## Set-up and use

Two commands do everything on a fresh machine with the tools below. Both install the Python packages of requirements.txt when one of them does not import, and both take the tools' places from `$PDK_ROOT`, `$PYTHON_EXE` and `$FLOW_HOME`, or the same defaults as `.ci/run` (/opt/pdk, /opt/eda/bin/python3, /opt/orfs/flow).

| Command | What it does |
|---|---|
| `make` | compiles the sequencer and the envelope model, draws the four active blocks, then runs at the typical corner the amplifier's sp, power, sleep and wake benches, the model's fit, the sequencer's testbench and its flow, and prints their figures |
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
| `make stability` | the emitter-coil search on each stage at every corner, on the schematics and with the drawn blocks extracted (doc/stability.rst) |
| `make schematic` | the main benches and the model's fit with every block as its schematic, for the datasheet's schematic table |
| `make datasheet` | the plots of doc/datasheet.rst, from the amplifier with the drawn blocks extracted and from the mismatch samples and model cards of the latest `signoff run` |
| `make crossings` | the short benches at the crossings of the specification's ranges (doc/verification.rst) |
| `make ruggedness` | the VSWR and overdrive benches at eight load phases, five corners and both drive levels, and overdrive into 50 ohm, with the drawn blocks extracted (doc/ruggedness.rst) |

## Where things are

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, bilkora_core at the top |
| layout/ | one gdstk script a drawn block, the drawing helpers they share, the wire estimates and the layout plot |
| rtl/ | the sequencer |
| tb/ | the sequencer's testbench, reset test and their script |
| flow/ | the sequencer's OpenROAD flow script, constraints and settings |
| model/ | the Verilog-A envelope model |
| benches/ | ngspice decks and their post scripts |
| bilkora/ | condensation and stability routine, combining efficiency, the envelope model's fit, tables, datasheet, crossings, ruggedness sweep |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | datasheet, design notes, design review, failure notes |
| tests/ | pytest, with tests/cases/ for inputs written here and tests/faults/ for the planted faults |

Every part of the specification is built. Every row that is not met is listed in signoff/pending with its reason and best figure, and `.ci/run` prints that list. The one binding or project row open is ic_shift, missed after three recorded attempts, which the row names as out of reach (doc/ic_shift.rst).
