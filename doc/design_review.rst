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
       corner (row wake); the sequencer's own bench with count 0 and 15 and
       en dropping mid-sequence is listed as not built in signoff/pending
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
     - 2 mA reference from the bench, ratio set at ss_hot with self-heating
       and base currents, scaled coil and ballast resistance in the reference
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
     - rppd ballast of 100 ohm or less, 2 mA reference (13 ohm), power bench
       long enough to settle the bias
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
