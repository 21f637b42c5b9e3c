Sequencer
=========

The sequencer (``rtl/sequencer.sv``) wakes the bias on the enable edge. Raising
en asserts fc and releases pd at once, with no clock in the path, so the
fast-charge source starts within a gate delay. en also releases the
asynchronous clear of a two-stage synchroniser. Once the synchronised enable
is high, a four-bit counter runs for count cycles of clk, then fc falls and
ready rises. Dropping en clears every register and output at once, so the
amplifier goes back to sleep without waiting for a clock.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 200 MHz bench clock
   * - en
     - input
     - enable, asynchronous, low is sleep and clears the sequencer
   * - count[3:0]
     - input
     - extra fast-charge cycles, tied to 0 on the macro's boundary
   * - fc
     - output
     - fast-charge, en and not done
   * - pd
     - output
     - power-down, not en
   * - ready
     - output
     - high once fast-charge has ended

With count at 0, fc falls on the third rising edge of clk after en, so it lasts
two to three clock periods (10 to 15 ns) depending on where en falls in the
period. Each step of count adds one period. The counter stops at count and
compares with ``>=``, so a count lowered mid-sequence ends the wait at the next
edge and a count raised mid-sequence lengthens it, but it never wraps.

Testbench
---------

``tb/sequencer_tb.sv`` is self-checking. It drives the sequencer with a
200 MHz clock that has a fixed-seed jitter of up to 30 ps, and compares fc, pd
and ready every 100 ps with a reference timeline that counts clock edges on its
own (fast-charge ends at the first edge k of three or more at which k - 3
reaches count). A small model of the bias sits on fc and pd. It settles to
within 5% 4.4 ns after the edge with fast-charge, which is the slowest the wake
bench measured, and the testbench fails if ready rises before that. Beyond the
comparison, it checks that pd and fc follow en within the same time step, that
fc and ready are never high together, and that no output is unknown once en is
known.

The cases are every count from 0 to 15, with counts 0, 1 and 15 repeated with
en at several offsets from a clock edge, then count raised and lowered
mid-sequence, en dropped mid-sequence and exactly on the release edge, en
pulses shorter than a clock period, short low pulses that restart the
sequence, and a clock held low or high in the middle of a sequence. Every wait
is bounded in clock cycles, and a hung testbench stops without printing its
summary. It prints ``failures = N``.

en rising exactly on a clock edge is not a case. In silicon that is a removal
race at the synchroniser, where either outcome is legal, so every en rise in
the testbench is at least 1 ps from an edge.

Reset test
----------

``tb/reset_tb.sv`` starts with every input unknown, drives en low, and starts
clk 20 periods later, with count unknown throughout. It samples the outputs
4400 times over 220 periods and prints ``unknown = N``, the number of samples
with any unknown output. ``tb/run.sh`` runs both testbenches on the RTL, and
with ``--netlist FILE`` it runs the reset test alone on a gate netlist with the
kit's standard-cell models.

Note that Icarus 13 reports a concatenation of nets as unknown in
``$isunknown`` even when every bit is known, so both testbenches copy the
outputs into a variable first.

Flow
----

``flow/run.sh`` runs the kit's stock OpenROAD flow on the sequencer with a
5 ns clock and both standard-cell corners (slow at 1.08 V and 125 C, fast at
1.32 V and -40 C), then times each corner in its own session on the routed
database with the flow's SPEF and a 5% derate, and runs the reset test on the
routed gate netlist. The settings for this kit follow the flow notes of the
sign-off tool (hold margin, clock tree cluster size and buffer distance,
repair after the tree with the constraints read again, track pitches and
plain fillers).

The constraints time en to fc and pd, and cut en to the registers, because
its release is taken through the synchroniser and only the first stage sees a
data change at that edge. count is cut as well, because it is tied on the
macro's boundary. The die is 91.2 by 94.5 um, set by the platform's power grid
rather than by the 653 um2 of cells.

``violations`` is the sum of the flow's DRC errors after detailed routing,
the nets that still break the antenna rule, and the slew, capacitance and
fanout limits broken in its final report. The kit's KLayout DRC is not part of
it. On this block it reports only density and fill rules, which belong to a
full chip.

Results
-------

From the CI run of commit a9c1c87 (``signoff run`` on a clean clone):

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Source
   * - Testbench failures
     - 0
     - RTL
   * - Unknown outputs in the reset test
     - 0 of 4400 samples
     - RTL
   * - Unknown outputs in the reset test
     - 0 of 4400 samples
     - routed gate netlist
   * - Flow violations
     - 0
     - routed sequencer
   * - Worst slack, slow corner
     - 0.244 ns (hold)
     - routed sequencer
   * - Worst slack, fast corner
     - 0.074 ns (hold)
     - routed sequencer

Setup has 2.1 ns to spare at the slow corner and 2.5 ns at the fast one, so
both slacks are hold. The fast corner's 74 ps is on the path from the
synchroniser's first flop to its second. Both corners are timed with the
flow's one SPEF, not with per-corner extremes of the wiring, so that margin
is the one to watch if the flow changes. The runs of ``flow/run.sh`` made while
it was written took 45 to 50 s each on up to three cores.

Planted fault
-------------

``tests/faults/count_compare.patch`` turns the compare into ``elapsed >
count``. Every count then holds fc one period longer, and with count 15 the
counter wraps, so ready never rises. The testbench must fail on it.
