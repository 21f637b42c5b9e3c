# Sparse via cuts in the pre-driver's emitter stack

The emitter stack of layout/pre.py first took the power unit's cut pitch of 1.5 um for its Via3 and Via4 arrays. In the power unit that pitch is harmless, because the three devices' current rises from Metal3 to Metal5 along a 50 um bus. In the pre-driver the stack is only 6.1 by 1.8 um over one device, and every milliampere of the emitter must climb it to reach the Metal5 strip, so 4 Via3 and 4 Via4 cuts carried the side's 3.69 mA (ff_hot, undriven) against their 1.6 mA limit at 0.4 mA a cut.

DRC, LVS and the capacitance-only extraction cannot see a missing cut, and the gain on the pre_unit bench was the same to five digits. The fault was found by counting the cuts of each current path in the GDS for the electromigration table.

Fix: the stack uses the default cut pitch of layout/draw.py, which gives 48 Via3 and 48 Via4 cuts (19.2 mA). The 27 Via2 cuts onto the emitters (10.8 mA) then bind on the emitter side.
