Cells left half-written by the start of the macro bench
=======================================================

With the M4 and M3 of the resized cell, the macro bench at tt read 798 uW of active power against 304 uW in the first cut, while every bit read back right (`signoff sim macro` at tt). The run starts from initial conditions with every node at 0 V, so every write row was low for its first nanoseconds and each cell's write device charged its storage node to about 0.95 V. There the sensing inverter conducts from FBVDD through M3 and M4, about 3 uA a cell, FBVDD sagged to 1.35 V, and each row kept drawing until it was first written. The macro and standby benches now start the write rows and FBVDD at VDD, so every cell starts as a clean 0, and a short split of the supply at tt put the feedback supply's share back near zero.
