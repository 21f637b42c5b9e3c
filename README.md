# Bilkora

Bilkora is a 60 GHz power amplifier hard macro on IHP SG13G2, the output stage of a short-range burst-mode transmitter between accelerator modules. It takes 0 dBm from a 50 ohm single-ended input and delivers at least 10 dBm into 50 ohm through three degenerated differential common-emitter stages of npn13G2 and a two-way parallel combining balun. A single-Vbe mirror biases every stage from a 2 mA bench reference, and a SystemVerilog sequencer fast-charges the bias on the enable edge, so the amplifier sleeps below 1 uA between bursts and wakes in a few nanoseconds.

```
                vcc            vcc              vcc                  vcc
                 |ct            |ct              |ct                  |ct
rfin -[inbalun]=[pre]=[interstage]=[driver]=[splitter]=+=[pu a]=+=[balun]- rfout
          |ct            |ct                 |ct  |ct   \=[pu b]=/
          +------ vb ----+---------- vb -----+----+-- [bias] <- iref (bench, 2 mA)
                                                    fc |  | pd
         en, clk, count[3:0] -> [sequencer] -> ready          (vlogic domain)
```

## Results

The table is the one printed by `signoff run signoff/bilkora.toml` in `.ci/run` on a clean clone of commit 18f752e (2026-12-21, CI wall time 3 min 58 s on 8 cores, of which the sign-off run took 3 min 44 s). Every figure is from the schematic: the drawn and extracted power unit is not built yet. The run ended SIGNOFF OPEN, and everything that failed is on signoff/pending. Rows marked stretch gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Small-signal gain at 60 GHz | at least 12 | 12.755 | dB | ss_hot | 12.755 | 17.964 | met | schematic |
| Peak gain less the least gain from 57 to 64 GHz | at most 3 | 1.5233 | dB | ss_cold | 0.45111 | 1.5233 | met | schematic |
| Rollett K, least from 1 to 120 GHz | at least 1 | 2.6463 |  | ff_cold | 2.6463 | 4.5733 | met | schematic |
| \|delta\|, greatest from 1 to 120 GHz | at most 1 | 0.95276 |  | ff_hot | 0.95275 | 0.95276 | met | schematic |
| Output at 60 GHz with 0 dBm input, slow, 1.14 V, 85 C | at least 10 | 12.072 | dBm | ss_hot | 12.072 | 12.072 | met | schematic |
| Output at 60 GHz with 0 dBm input, typical | at least 10 | 14.924 | dBm | tt | 14.924 | 14.924 | met | schematic |
| Output at 60 GHz with 0 dBm input, every corner | at least 10 | 12.072 | dBm | ss_hot | 12.072 | 16.728 | met | schematic |
| Enable edge to every RF collector current within 5% of settled | at most 25 | 3.8043 | ns | ff_cold | 1.3358 | 3.8043 | met | schematic |
| RF-supply sleep current, bench reference off | at most 1 | 0.027107 | uA | ff_hot | 0.027107 | 0.027107 | met | schematic |
| Active RF-supply power with 0 dBm input | at most 120 | 118.53 | mW | tt | 118.53 | 118.53 | met | schematic |
| Small-signal gain at 60 GHz over mismatch | at least 12 | 15.308 | dB | tt sample 7 | 15.308 | 16 | met | schematic |
| Envelope model's 60 GHz gain against the transistors | at most 0.5 |  | dB |  |  |  | not measured | not built |
| Failures of the sequencer's self-checking bench | at most 0 |  |  |  |  |  | not measured | not built |
| Unknown outputs of the sequencer in the reset test | at most 0 |  |  |  |  |  | not measured | not built |
| Routing and DRC violations of the sequencer's flow | at most 0 |  |  |  |  |  | not measured | not built |
| Worst setup or hold slack of the sequencer, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Worst setup or hold slack of the sequencer, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Peak power-added efficiency at 60 GHz, typical | at least 10 | 33.742 | % | tt | 33.742 | 33.742 | met (stretch) | schematic |
| Input return loss, least from 57 to 64 GHz | at least 10 | 8.0211 | dB | ff_cold | 8.0211 | 16.011 | missed (stretch) | schematic |
| Peak collector-emitter voltage with 0 dBm input | no limit | 2.1108 | V | tt | 1.7588 | 2.5773 | measured (stretch) | schematic |
| Power units' amplitude imbalance at 60 GHz, standard deviation | no limit | 0.24792 | dB | tt, sigma of 10 samples | 0.24792 | 0.24792 | measured (stretch) | schematic |
| Power units' phase imbalance at 60 GHz, standard deviation | no limit | 0.17159 | deg | tt, sigma of 10 samples | 0.17159 | 0.17159 | measured (stretch) | schematic |
| Combining efficiency of the two power units at 60 GHz, mean | no limit | 0.99978 |  | tt, mean of 10 samples | 0.99978 | 0.99978 | measured (stretch) | schematic |
| Common-mode ring-down at each centre tap, 1 ns after a kick against its first 0.3 ns | at most 0.1 | 0.0010032 |  | ff_cold | 0.00083474 | 0.0010032 | met | schematic |
| Output of the last 20-period window less the one before | at least -0.05, at most 0.05 | 0.00025851 | dB | ff_hot | -7.026e-05 | 0.00025851 | met | schematic |
| Least DC base current of a power-unit device under drive | at least 0 | 4.1605 | uA | ff_cold | 4.1605 | 18.354 | met | schematic |
| Largest shift of a side's DC collector current under drive | at most 25 | 64.515 | % | ff_cold | 24.984 | 64.515 | missed | schematic |
| Fast-charge length, count tied to 0, en just before and just after a clk edge | no limit | 15.112 | ns | tt | 10.285 | 15.162 | measured (stretch) | schematic |
| vb less its settled value when fast-charge is released | no limit | 0.1151 | mV | tt | 0.078 | 0.6896 | measured (stretch) | schematic |
| Enable edge to vb within 2 mV of its settled value | no limit | 5.3133 | ns | tt | 4.879 | 5.6537 | measured (stretch) | schematic |

## Set-up and use

Two commands do everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | compiles the sequencer, then simulates the amplifier at the typical corner (sp, power, sleep and wake benches) and prints its figures |
| `make test` | what CI runs (`.ci/run` installs the Python packages first): pytest, then `signoff run` on each configuration in signoff/ |

The project needs these tools of the machine image, which no registry serves:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only `SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means that everything that failed is on signoff/pending |
| ngspice 45 with the SG13G2 models under `$PDK_ROOT` | every bench |
| Icarus Verilog | the sequencer in the wake bench (d_cosim) |

The Python packages are in requirements.txt (numpy, scipy, scikit-rf, gdstk, matplotlib, pytest). All of them are served by PyPI.

Other targets:

| Target | What it does |
|---|---|
| `make tables` | npn13G2 sizing tables (tables/, doc/tables.rst) |
| `make stability` | the emitter-coil search on each stage at every corner (doc/stability.rst) |
| `make datasheet` | the plots of doc/datasheet.rst |

## Where things are

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, bilkora_core at the top |
| rtl/ | the sequencer |
| benches/ | ngspice decks and their post scripts |
| bilkora/ | condensation and stability routine, combining efficiency, tables, datasheet |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, design review, failure notes |
| tests/ | pytest, with tests/cases/ for inputs written here |

Every row that is not met yet, and every part of the specification that is not built yet, is listed in signoff/pending with its reason. `.ci/run` prints that list.
