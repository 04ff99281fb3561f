First read after the all-zeros sleep gave all ones
==================================================

In the clean-clone run of commit 835f74f (standby bench, ff_hot, extracted column, code 19 on
the REF pins) the macro held all zeros for 200 us with SLEEP high. The first read on the first
edge allowed after SLEEP fell, 80 ns later, returned all ones. The three reads after it, and the
four reads after the all-ones sleep, were right, so 112 of 128 bits came back. VREF stood within
4 uV of its settled level at both first reads.

The same bench on the schematic column, with code 8, read 128 of 128. A rerun of the CI run's own
deck, stopped at 200.7 us with RBL, VREF and the sampled nodes of column 0 saved, read the same
word right: DOUT0 fell 2 ns after the edge, with RBL at 1.98 V and VREF at 1.713 V at the strobe.
A bitline not yet restored is therefore not the cause. In the CI run DOUT0 stayed at 1 until the
next edge, so the amplifier's first decision after the sleep is marginal and depends on the
run's time steps. Its cause is not found yet, and the row is open in the pending list.
