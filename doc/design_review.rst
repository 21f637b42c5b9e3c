Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. They worked concrete cases by hand from the kit's model cards and reported
the faults below. The plan carries every fix, and no requirement was eased.
The last column names the test or run in this repository that covers each
case. Where that run does not yet pass, signoff/pending says so.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Wake-up with count = 1 and en just after a clk edge: fast-charge of
       4 cycles plus settling gives 26 ns against 25 ns. Any count of 2 or
       more fails.
     - serious
     - count tied to 0 (fast-charge of 10 to 15 ns), a counter that never
       wraps, pd released with en at once, fast-charge as a clamp onto the
       reference's own voltage so its release changes nothing
     - wake bench with en just after and just before a clk edge, at every
       corner (row wake); the sequencer's testbench with every count, count
       changed and en dropped mid-sequence (row sequencer_bench,
       ``doc/sequencer.rst``)
   * - Output power at ss_hot: 0.74 V a side into 150 ohm gives 10.14 dBm
       before the emitter, coil and balun drops, 9.2 to 9.6 dBm after them.
     - serious
     - load line of about 100 ohm differential a unit from a simulated knee
       at ss_hot, 15 mA a side or more at ss_hot, about 0.5 mA an emitter,
       coil DC drop in the headroom budget
     - power bench at every corner (rows pout_slow, pout, pout_tt); the
       Ic-Vce knee at ss_hot in ``make tables``
   * - Mirror: with 500 uA and a ratio of 24 the bases take 19 to 36% of the
       reference at ss_hot, and the ratio moves 30% from ss_hot to ff_cold.
     - serious
     - 2 mA reference from the bench (3 mA since the third round), ratio set
       at ss_hot with self-heating and base currents, scaled coil and ballast
       resistance in the reference
     - power bench prints each side's DC collector current at every corner;
       project row ic_shift (driven current within 25% of undriven)
   * - Stability routine: on a bare stage K stays under 1 at 1 to 40 GHz for
       any emitter inductance up to 150 pH, and the sp bench cannot see a
       common-mode resonance at a centre tap.
     - serious
     - the routine condenses each stage as embedded in the amplifier, in
       differential and common mode, at every corner, and fails loudly when
       no value works; centre-tap bypass damped by a series rppd
     - pytest of the routine (the test network and a no-solution case);
       ``make stability``; sp rows k and delta; kick bench with the project
       row kick_decay
   * - Gain budget: the degeneration that holds K at ff_cold leaves 7 to
       9 dB a stage, so two stages give 9 to 12 dB at ss_hot.
     - serious
     - a third stage (degenerated differential pre-driver) with its own
       interstage transformer
     - sp row gain at every corner and gain_mismatch over ten samples
   * - Breakdown at ff_hot: with a few hundred ohm at each base BVcer falls
       to 1.8 to 2.0 V, under the 2.2 V peak, and avalanche current walks
       the bias up.
     - serious
     - rppd ballast of 100 ohm or less, 2 mA reference (13 ohm; 3 mA and
       about 9 ohm since the third round), power bench long enough to settle
       the bias
     - power bench prints vce_peak_v and each device's DC base current;
       project row base_current (least base current positive)
   * - Gain flatness: the corners move every tuned resonance by 5 to 9%, so
       five networks at a loaded Q of 1 to 1.5 droop 3.1 to 4.3 dB.
     - moderate
     - low-Q, critically coupled double-tuned networks tilted against the
       device roll-off, droop budgeted at ss_hot and ff_cold
     - sp row droop at every corner
   * - Coil model: a fixed series R of omega L / 12 gives a Q of 0.2 at
       1 GHz, so low-frequency stability rests on loss that no real coil has.
     - moderate
     - coil with a skin-effect ladder, Q of 12 at 60 GHz and a DC resistance
       of a quarter of the 60 GHz loss
     - sp rows k and delta use that model; pytest of the coil's Q at 1, 60
       and 120 GHz
   * - CPU time: tens of ns of settled drive at 0.25 ps steps, and a serial
       PAE sweep of 27 levels would take most of the CI budget.
     - moderate
     - power bench starts from the operating point and proves settling by
       two windows; the PAE bench uses few drive levels
     - CI wall time recorded in the README with each run

The review also found sound the sleep-current budget, the logic-to-RF-supply
interface (vlogic at 1.08 V against vcc at 1.26 V) and the combining-efficiency
values.

Second round
------------

The first cut was reviewed again once it met every binding row on the
schematic, this time against its netlists, benches and the waveforms of its
sign-off run, and a reviewer with no part in the plan worked the new parts of
the plan (margin, layout, model and faults) by arithmetic. The plan carries
every fix, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Margin against the spread: the first cut costs 17 to 23 mW at tt for
       each dB of tt gain, and its gain falls 2.9 dB from tt to ss_hot, so
       14 dB at ss_hot would put tt near 140 mW.
     - serious
     - the spread is budgeted (2 dB), a bench reference proportional to
       absolute temperature holds gm over temperature, and the gain and power
       targets follow from the spread
     - sp row gain and power row active at every corner; the margin table of
       each attempt in ``doc/margin.rst``
   * - Extraction blind to wiring: the extracted power unit carries
       capacitance only, so its base feeds, emitter bus and collector bus
       have no inductance or resistance, and the gain reads about 0.5 dB high.
     - serious
     - each part estimated from its drawn geometry and folded into the lumped
       splitter, balun and emitter coils; stability search rerun on the
       extracted unit
     - estimates in ``doc/layout.rst``; ``make stability`` on the extracted
       unit in ``doc/stability.rst``; every row of signoff/bilkora.toml with
       the power unit extracted
   * - One-emitter device cells: the kit's npn13G2 cell has one emitter, so
       an Nx = 8 schematic device cannot match it in LVS.
     - serious
     - the kit's one-emitter cell was drawn first, and its array's wiring
       cost 1.2 to 1.8 dB after extraction; IHP's PCell for Nx = 4 passes the
       kit's DRC deck when its texts are kept, so the power unit has one
       Nx = 4 device a ballast group, and the corners were closed again on
       that schematic and its extraction
     - drc and lvs of signoff/pu.toml; ``doc/layout.rst``
   * - The model's fault cannot fail the model row, because the fit follows
       the faulty transistors.
     - serious
     - a project row on the model's own 60 GHz gain
     - project row model_gain at every corner; the [[fault]]
       interstage_coupling_transposed, which it catches (``doc/envelope_model.rst``)
   * - Mismatch arms taken as collector voltages, which the shared balun load
       ties together (0.17 degrees against 3.9 degrees of phase spread).
     - moderate
     - an arm is each unit's differential RF collector current; the output
       power over the samples is printed
     - mm bench rows amplitude_imbalance, phase_imbalance and
       combining_efficiency; stretch row on the output over ten samples;
       ``doc/verification.rst``
   * - Modes that no bench sees: the two units, or the two sides of a unit,
       ringing against each other.
     - moderate
     - the kick bench also kicks the units' bases in antiphase and each side
       against its twin
     - project row kick_decay at every corner
   * - Output counted as total power, harmonics included (third at -29 dBc
       at ff_cold).
     - moderate
     - the 60 GHz component by a DFT over whole periods
     - pytest of the DFT (known sine and third harmonic, a window that is not
       whole periods must fail); rows pout_slow, pout_tt and pout
   * - ic_shift aims at the wrong failure, while the mirror's ratio moving
       over corners has no row.
     - moderate
     - a project row on each side's undriven current against its tt value
       scaled by the reference's law; ic_shift stays pending with its
       analysis and attempts
     - project row mirror at every corner; ``doc/ic_shift.rst``
   * - Density cap: 2.5 mA an emitter drops 0.46 V in re and rcx at ss_hot.
     - moderate
     - density capped near 1 mA an emitter
     - power bench row pout_slow
   * - Circuit faults in the power unit reach no bench once it is drawn.
     - moderate
     - circuit faults go in blocks that stay schematic, and a slip in the
       unit is the layout fault
     - the [[fault]] entries of signoff/bilkora.toml (windings of the
       interstage and the output balun, which stay schematic) and
       signoff/pu.toml (layout)
   * - Model wake-up level: a lag driven by en itself settles at the logic
       level, so the model's gain reads 0.67 to 2.41 dB high.
     - moderate
     - the lag is driven from a smooth unit step of en centred at vlogic / 2
     - model row at every corner; pytest of the compiled model's gain with
       en at 1.08 and 1.32 V

This round also found sound the sequencer's listed sequences and reset test
against the first cut's RTL, the flow at a 5 ns clock, and the CPU time of the
longest run with one-emitter cells in the power unit.

Third round: ruggedness, the whole active core drawn, and the four-way version
------------------------------------------------------------------------------

The built amplifier was read again with two probes of the extracted amplifier
beside it (3:1 loads at eight phases and 30 ns runs of the power bench), and a
reviewer who had no part in the plan worked cases from the kit's model cards.
Findings 25, 26 and 28 also reach into the four-way version, which is now
built (the four-way design page), so their last column names its rows too.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - No breakdown to measure: the npn13G2 card has weak avalanche only, so
       a BVcbo deck never crosses a threshold, and peaks of 2.76 and 3.49 V
       Vce lie beyond the card's fitted 0.4 to 2.0 V.
     - serious
     - peak Vcb held to the card's vbc_max of 5.1 V, and every case above
       Vce 2.0 V marked as beyond the fitted range
     - project rows vswr_vcb and overdrive_vcb at ss_hot, ff_hot and ff_cold
       in CI; rows vswr_beyond_fit, overdrive_beyond_fit and vce_beyond_fit;
       ``make ruggedness`` at the five corners (``doc/ruggedness.rst``)
   * - A 2 mV target on vb misreads the loop: 12 power-unit groups, about
       27 ohm at vb, and a side's current rises mostly by rectification.
     - serious
     - no vb target; each group's base-node shift is reported and the
       device's limits are held instead
     - project rows vswr_device_current and overdrive_device_current (the
       collector tab's 12 mA, ``doc/layout.rst``) and the peak Vcb rows;
       measured rows vswr_base_shift and overdrive_base_shift
   * - A shunt clamp referenced to a replica cannot hold a few millivolts,
       because a replica and the reference differ by about 3.7 mV (sigma).
     - serious
     - no replica-referenced clamp; the changed reference was run over the
       ten mismatch samples
     - rows active_mismatch, pout_mismatch and wake_mismatch over ten samples
       at tt; the replica's own spread against its trip margin in
       ``doc/bias.rst``
   * - The reference's 1.1 ohm emitter resistor is an Rparasitic, which
       extracts as 0 ohm once the bias block is drawn, and the mirror row
       would fail.
     - serious
     - the resistor becomes a kit rsil in the netlist and the layout when the
       bias block is drawn
     - three rsil of 2.19 ohm, one a reference device (0.73 ohm for the
       three), drawn in ``layout/bias.py``; LVS of signoff/bias.toml compares
       them; the mirror row at every corner with all four blocks extracted
   * - A larger reference averages nothing, because the kit draws the same
       10% area sigma on each instance whatever its Nx.
     - moderate
     - the reference is three Nx = 1 instances at 1 mA each (3 mA from the
       bench), and the RF-supply power plus the reference's power from 1.2 V
       is held within 120 mW at tt
     - rows active_mismatch (every sample at most 120 mW) and
       active_reference; the four-way joins its two bias blocks, six
       reference devices in all, and prints its RF-supply power over ten
       samples at tt (row supply_samples of signoff/bilkora4.toml)
   * - CI time: eight phases, two drive levels and five corners add about
       11 minutes on 8 cores.
     - moderate
     - ruggedness in CI at ss_hot, ff_hot and ff_cold on the four phases that
       bind in the full sweep; the full sweep is ``make ruggedness``
     - the CI wall time in the README with each run; the four-way's sp,
       power, wake, sleep and kick benches run in CI at the five corners and
       its mismatch bench at tt, while its drive sweep and the model's fit to
       it are ``make four-way-sweep`` (``doc/four_way_sweep.rst``)
   * - Two 0.33 ns windows at 8 ns cannot see the 5.5 ns thermal loop.
     - moderate
     - checked for the 50 ohm bench (a 30 ns run moves it by at most
       0.005 dB); the ruggedness cases judge settling on the output, vb and
       the least base current with windows 5.5 ns apart
     - project rows vswr_settled, vswr_settled_vb, vswr_settled_base and
       their overdrive twins; met in CI, but the sweep of commit f38113f
       missed overdrive_settled_vb at tt and ss_cold (0.80 and 0.54 mV),
       because ngspice gives the one-emitter reference devices an 11.3 ns
       time constant (``doc/ruggedness.rst``); open
   * - A four-way with one bench reference a chain can lose one chain's
       bias alone and still raise READY.
     - moderate
     - one bench reference into two bias blocks with iref and vb joined
     - ``netlist/bilkora4_core.spice`` joins the blocks' routes at iref and
       their vb by a 0.1 ohm strap; the four-way's wake row at every corner
       and its sleep row at ff_hot, with sleep printed at every corner
   * - Slow bipolars with fast passives at 85 C give 11.58 dB at 60 GHz.
     - moderate
     - none kept; three network refits reached 12 dB but missed drift,
       supply or ic_shift rows
     - ``make crossings``; open in signoff/pending (``crossings:gain``)
