# Second wake-up run in the same ngspice process

The wake bench was first written as two runs, the second after alterparam and reset. After reset the d_cosim instance reported "mismatched XSPICE/co-simulator input counts: 6/0" and the sequencer never acted, and a second tran without reset hung. Icarus (libvvp, loaded by ivlng) can be started once in an ngspice process.

Fix: both wake-ups are in one transient of 500 ns, as 200 ns segments starting at 0 and 300 ns with 100 ns of sleep between them. The sleep lasts about 20 thermal time constants and pd discharges vb to under 1 uV, so the second segment starts from the same state as the first.
