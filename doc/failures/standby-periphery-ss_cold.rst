Periphery draws 108 nA in standby at ss_cold
============================================

The record runs of the standby bench at ss_cold (build/records/standby_ss_cold, on the circuits of
ddc46c3) measured 108.0 nA with all zeros and 108.0 nA with all ones, of which the cells drew 0.13
nA and -0.08 nA. At tt the macro drew 4.23 nA and 1.18 nA, and at sf_cold, at the same supply and
temperature, 0.29 nA and 0.20 nA (the runs of 3a71a9d, with the kit cells' netlists, gave within 0.1
nA of each), so the current belongs to the ss section (or its high resistor and capacitor corner)
and does not depend on the data. FBVDD sat at 1.627 V and 1.633 V in the two sleeps, above VDD (1.62
V), where the feedback supply alone settles at 1.28 V.

The cause is still open. An operating point of the reference ladder, tap selector and feedback
supply at ss_cold with SLEEP high, the ladder disabled and code 19 on the selector
(build/standby_work/probe/blocks_ss.sp) drew 0.20 pA, 0.03 pA and 0.003 pA, so those three blocks
are not the source in their standby state. The control, decoders, write assist, array, logic
bridges and their kit buffers have not been split out yet. Any fix must add no standby current at
ff_hot, where the row has 34 nA of room.
