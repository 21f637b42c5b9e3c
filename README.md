# Bilkora

Bilkora is a 60 GHz power amplifier hard macro on IHP SG13G2, the output stage of a short-range burst-mode transmitter between accelerator modules. It takes 0 dBm from a 50 ohm single-ended input and delivers at least 10 dBm into 50 ohm through three degenerated differential common-emitter stages of npn13G2 and a two-way parallel combining balun. A single-Vbe mirror biases every stage from a bench reference proportional to absolute temperature (3 mA at 27 C), and a SystemVerilog sequencer fast-charges the bias on the enable edge, so the amplifier sleeps below 1 uA between bursts and wakes in a few nanoseconds. The two power units are drawn (layout/pu.py) and every bench simulates them extracted. A Verilog-A envelope model (model/bilkora_pa.va), fitted to the transistors at each corner, covers gain, compression, supply current and wake-up for system simulation.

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

The tables are the ones printed by `signoff run` in `.ci/run` on a clean clone of commit a9c1c87 (2026-12-22). CI took 9 min 31 s of wall time on 8 cores, with 216 pytest tests passed. Every transistor row was simulated with the drawn power unit extracted (capacitance only, with the drawn wiring's inductance and resistance folded into the lumped parts outside the core, doc/layout.rst) and every other block as its schematic. The model rows compare the envelope model, fitted in the same bench at each corner, with that amplifier. The sequencer's rows come from its RTL in Icarus and from the kit's stock OpenROAD flow (routed netlist, slow and fast corners). signoff/bilkora.toml ended SIGNOFF OPEN, with everything that failed on signoff/pending, and signoff/pu.toml ended SIGNOFF PASS. Rows marked stretch gate nothing. That run had the earlier bias reference, one device at 2 mA. The reference is now three devices at 3 mA, which brings every mismatch sample of the supply power under 120 mW, and the rows it moves were run again with `signoff sim` (Bias, wake-up and sleep, section Mismatch and supply power), not yet by CI.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Small-signal gain at 60 GHz | at least 12 | 14.298 | dB | ss_hot | 14.298 | 16.869 | met | extracted power unit |
| Peak gain less the least gain from 57 to 64 GHz | at most 3 | 1.7848 | dB | ff_hot | 0.91113 | 1.7848 | met | extracted power unit |
| Rollett K, least from 1 to 120 GHz | at least 1 | 6.513 |  | ff_cold | 6.513 | 11.023 | met | extracted power unit |
| \|delta\|, greatest from 1 to 120 GHz | at most 1 | 0.94573 |  | ss_cold | 0.94572 | 0.94573 | met | extracted power unit |
| Output at 60 GHz with 0 dBm input, slow, 1.14 V, 85 C | at least 10 | 12.812 | dBm | ss_hot | 12.812 | 12.812 | met | extracted power unit |
| Output at 60 GHz with 0 dBm input, typical | at least 10 | 14.103 | dBm | tt | 14.103 | 14.103 | met | extracted power unit |
| Output at 60 GHz with 0 dBm input, every corner | at least 10 | 12.812 | dBm | ss_hot | 12.812 | 14.921 | met | extracted power unit |
| Enable edge to every RF collector current within 5% of settled | at most 25 | 4.41 | ns | ff_hot | 1.9957 | 4.41 | met | extracted power unit |
| RF-supply sleep current, bench reference off | at most 1 | 0.027026 | uA | ff_hot | 0.027026 | 0.027026 | met | extracted power unit |
| Active RF-supply power with 0 dBm input | at most 120 | 113.03 | mW | tt | 113.03 | 113.03 | met | extracted power unit |
| Small-signal gain at 60 GHz over mismatch | at least 12 | 15.509 | dB | tt sample 3 | 15.509 | 16.259 | met | extracted power unit |
| Envelope model's 60 GHz gain against the transistors | at most 0.5 | 0.05463 | dB | ss_hot | 0.01953 | 0.05463 | met | model against extracted power unit |
| Failures of the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Unknown outputs of the sequencer in the reset test | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Routing and DRC violations of the sequencer's flow | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer |
| Worst setup or hold slack of the sequencer, slow corner, 5% derate | at least 0 | 0.2443 | ns | tt | 0.2443 | 0.2443 | met | routed sequencer |
| Worst setup or hold slack of the sequencer, fast corner, 5% derate | at least 0 | 0.0743 | ns | tt | 0.0743 | 0.0743 | met | routed sequencer |
| Peak power-added efficiency at 60 GHz, typical | at least 10 | 24.218 | % | tt | 24.218 | 24.218 | met (stretch) | extracted power unit |
| Input return loss, least from 57 to 64 GHz | at least 10 | 12.345 | dB | ff_cold | 12.345 | 13.382 | met (stretch) | extracted power unit |
| Peak collector-emitter voltage with 0 dBm input | no limit | 2.1433 | V | tt | 1.8464 | 2.4424 | measured (stretch) | extracted power unit |
| Power units' amplitude imbalance at 60 GHz, standard deviation | no limit | 0.48991 | dB | tt, sigma of 10 samples | 0.48991 | 0.48991 | measured (stretch) | extracted power unit |
| Power units' phase imbalance at 60 GHz, standard deviation | no limit | 2.2212 | deg | tt, sigma of 10 samples | 2.2212 | 2.2212 | measured (stretch) | extracted power unit |
| Combining efficiency of the two power units at 60 GHz, mean | no limit | 0.99886 |  | tt, mean of 10 samples | 0.99886 | 0.99886 | measured (stretch) | extracted power unit |
| Ring-down 1 ns after a kick against its first 0.3 ns, at each centre tap, each unit's p against n base, and unit a's bases against unit b's | at most 0.1 | 0.0027271 |  | ss_cold | 0.0013054 | 0.0027271 | met | extracted power unit |
| Output of the last 20-period window less the one before | at least -0.05, at most 0.05 | 0.00077083 | dB | ss_cold | -0.00025885 | 0.00077083 | met | extracted power unit |
| Least DC base current of a power-unit device under drive | at least 0 | 2.649 | uA | ff_cold | 2.649 | 27.579 | met | extracted power unit |
| Largest shift of a side's DC collector current under drive | at most 25 | 88.131 | % | ff_cold | 18.942 | 88.131 | missed | extracted power unit |
| Largest deviation of a side's undriven DC collector current from its tt value scaled with the reference (proportional to absolute temperature) | at most 10 | 6.8561 | % | ss_hot | 0.0074668 | 6.8561 | met | extracted power unit |
| Output at 60 GHz with 0 dBm input over mismatch, mean less three standard deviations | at least 10 | 13.604 | dBm | tt, 3sigma of 10 samples | 13.604 | 14.816 | met (stretch) | extracted power unit |
| Output at 60 GHz with 0 dBm input, each mismatch sample (for the datasheet's spread) | no limit | 14.062 | dBm | tt sample 1 | 13.922 | 14.581 | measured (stretch) | extracted power unit |
| Active RF-supply power with 0 dBm input over mismatch, every sample | at most 120 | 127.47 | mW | tt sample 7 | 110.13 | 127.47 | missed (stretch) | extracted power unit |
| Enable edge to every RF collector current within 5% of settled, over mismatch | at most 25 | 2.7038 | ns | tt sample 5 | 2.1238 | 2.7038 | met (stretch) | extracted power unit |
| Fast-charge length, count tied to 0, en just before and just after a clk edge | no limit | 15.112 | ns | tt | 10.286 | 15.158 | measured (stretch) | extracted power unit |
| vb less its settled value when fast-charge is released | no limit | 0.2744 | mV | tt | 0.17 | 1.4351 | measured (stretch) | extracted power unit |
| Enable edge to vb within 2 mV of its settled value | no limit | 9.1513 | ns | tt | 8.5238 | 10.87 | measured (stretch) | extracted power unit |
| Envelope model's own 60 GHz gain, the specification's 12 dB | at least 12 | 14.243 | dB | ss_hot | 14.243 | 16.846 | met | model |
| Envelope model's output at 0 dBm in less the transistors' drive sweep | no limit | -0.026048 | dB | tt | -0.10277 | 0.044658 | measured (stretch) | model against extracted power unit |
| Envelope model's RF-supply current at 0 dBm in against the transistors' drive sweep | no limit | 2.2163 | % | tt | 0.51177 | 3.3962 | measured (stretch) | model against extracted power unit |
| Envelope model's enable edge to supply current within 5% of settled | no limit | 2.87 | ns | tt | 2.25 | 3.81 | measured (stretch) | model |
| Unknown outputs of the routed gate netlist in the reset test | at most 0 | 0 |  | tt | 0 | 0 | met | routed gate netlist |

The power unit alone (signoff/pu.toml, drawn and extracted): DRC zero errors, LVS a match, 8206 um2, 202.8 fF of extracted wiring, and the project row on the unit between its drive and its share of the balun:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| 60 GHz operating power gain of one power unit into its share of the balun, the budget's 7 dB a stage | at least 7 | 7.6037 | dB | ss_hot | 7.6037 | 9.7077 | met | extracted power unit |

All four planted faults were caught in that run: a wrong phase of fc on the bias block's charge gate (sleep row), the pre-driver's ballast bypass drawn a tenth of its size (the model's own gain row, 10.09 dB at ss_hot), an off-by-one compare in the sequencer's counter (its testbench), and an unconnected base in the power unit's layout (LVS).

## Set-up and use

Two commands do everything on a fresh machine with the tools below. Both install the Python packages of requirements.txt when one of them does not import, and both take the tools' places from `$PDK_ROOT`, `$PYTHON_EXE` and `$FLOW_HOME`, or the same defaults as `.ci/run` (/opt/pdk, /opt/eda/bin/python3, /opt/orfs/flow).

| Command | What it does |
|---|---|
| `make` | compiles the sequencer and the envelope model, draws the power unit, then runs at the typical corner the amplifier's sp, power, sleep and wake benches, the model's fit, the sequencer's testbench and its flow, and prints their figures |
| `make test` | what CI runs: pytest, then `signoff run` on each configuration in signoff/ |

The project needs these tools of the machine image, which no registry serves:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only `SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means that everything that failed is on signoff/pending |
| ngspice 45 with the SG13G2 kit under `$PDK_ROOT` | every bench |
| Icarus Verilog | the sequencer's testbench and reset test, and the sequencer in the wake bench (d_cosim) |
| OpenVAF | compiles the envelope model for ngspice |
| OpenROAD flow scripts at `$FLOW_HOME`, with Yosys, OpenROAD and KLayout | the sequencer's flow (flow/run.sh) |
| KLayout's Python (`$PYTHON_EXE`) | IHP's PCells of the power unit's devices |
| Magic and Netgen | the power unit's extraction and LVS, run by `signoff` |

The Python packages are in requirements.txt (numpy, scipy, scikit-rf, gdstk, matplotlib, pytest). All of them are served by PyPI.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws build/gds/pu.gds |
| `make tables` | npn13G2 sizing tables (tables/, doc/tables.rst) |
| `make stability` | the emitter-coil search on each stage at every corner, on the schematic and with the extracted power unit (doc/stability.rst) |
| `make schematic` | the main benches and the model's fit with every block as its schematic, for the datasheet's schematic table |
| `make datasheet` | the plots of doc/datasheet.rst, from the amplifier with the power unit extracted and from the mismatch samples and model cards of the latest `signoff run` |
| `make crossings` | the short benches at the crossings of the specification's ranges (doc/verification.rst) |
| `make ruggedness` | the VSWR and overdrive benches at eight load phases, five corners and both drive levels, and overdrive into 50 ohm, with the power unit extracted (doc/ruggedness.rst) |

## Where things are

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, bilkora_core at the top |
| layout/ | the power unit's gdstk script, its wire estimates and its plot |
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
