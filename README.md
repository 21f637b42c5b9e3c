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

RESULTS_TABLE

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
