Fixed assist pulse against a corner-bound feedback node
=======================================================

The WAL pulse came from six dlygate4sd3_1 stages and the gap to WWL from four. With the resized
cell, FP rises in 0.3 ns at tt but in 2.7 ns at ss_cold and 3.7 ns at sf_cold, so a chain long
enough for twice that at cold would have ended the write well after 5 ns at tt, where the 100 MHz
row needs it done. The gap chain also ran the wrong way, 1.6 ns at ss_cold, where FP falls slowest,
and 2.9 ns at sf_cold (signoff sim write, with the first replica of the pulse in place). WAL_EN now
ends when a copy of the cell's inverter, written 0 and loaded with ten M5 gates, has lifted its FP,
and WWL_EN when an M4 has pulled six M5 gates down, so both track the cell. In signoff sim write the
pulse is 2.8 times FP's rise at ss_cold and 2.6 times at sf_cold, the gap 2.4 and 2.9 times FP's
fall, and the write ends 4.5 ns after the clock at tt. Without a reset device of its own the copy's
FP took 5.3 ns after wal_start fell to come below 0.2 V at ss_cold (the bench rerun with the copy's
nodes saved), and a copy still set holds off the assist of the next write. An nfet now clears it
when wal_start falls, in 0.7 ns at ss_cold.
