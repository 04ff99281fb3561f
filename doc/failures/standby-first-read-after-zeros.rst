First read after the all-zeros sleep gave all ones
==================================================

In the clean-clone run of commit 835f74f (standby bench, ff_hot, extracted column, code 19 on
the REF pins) the macro held all zeros for 200 us with SLEEP high. The first read on the first
edge allowed after SLEEP fell, 80 ns later, returned all ones. The three reads after it, and the
four reads after the all-ones sleep, were right, so 112 of 128 bits came back. VREF stood within
4 uV of its settled level at both first reads.

The same bench on the schematic column, with code 8, read 128 of 128. Code 19 puts VREF at
0.865 of VDD, 0.27 V below a fully precharged bitline at 1.98 V, against 0.5 V at code 8. A
bitline that the precharge has not yet restored after the sleep would read as a 1 against it.
That cause is not yet confirmed: no run with RBL and the precharge gate saved has been made.
The row is open in the pending list.
