Read of a 0 taken as a 1 at sf_cold once the kit cells were extracted
=====================================================================

With the kit cells simulated from their extracted layouts, the read bench at sf_cold never moved DOUT: the read of row 7, which holds 0 in the test column, came out as a 1 in both its reads (`signoff sim signoff/arbor_hold.toml read --corner sf_cold` on 0212b99, measure dout_rise failed). The bench's own netlist, rerun with the row lines and the bitlines saved, showed the cause. The strobe chain of three clkdlybuf4s50_1 slowed more than the row decoder, whose drivers are the project's own devices, so the selected row was low 1.76 ns before SAE where it had been 0.98 ns with the kit's netlists. The sixteen load columns hold 1 in rows 3 and 7, so their bitlines fell to about 0.31 V, and every unselected 1 in them pulled its own row line through its read device into those bitlines. Row 3 sank to 0.70 V against its driver's 6 um pfet, and the test column's 1 in row 3 then discharged the bitline of the 0 to 1.25 V at the strobe, against VREF at 1.40 V. The same droop was there before (row 3 at 0.73 V), but with the earlier strobe the bitline of the 0 was still at 1.51 V.

Two cuts of the chain were tried in the read bench at every corner:

- two clkdlybuf4s50_1 stages: the row low 0.42 to 0.84 ns before SAE, the 0 kept 189 mV above VREF at sf_cold, but the 1 at fs_hot only 174 mV below it (312 mV with the kit's netlists);
- two clkdlybuf4s50_1 and a clkdlybuf4s15_1: 0.55 to 1.25 ns against 0.55 to 1.08 ns with the kit's netlists, the 0 94 to 287 mV above VREF and the 1 286 to 458 mV below it at code 19.

Fix: the second, taken on ddc46c3. At that commit the margin bench (nominal device) gave 250 mV at ss_cold, 219 mV at sf_cold and 302 mV at fs, -40 C, 1.62 V, with 10 of 10 decisions right and the dip at most 0.21 of the margin.
