Design review
=============

Before any design work the plan was reviewed from the requirements and the plan alone, working
concrete cases by hand and with single-device runs in the kit. A second reading of the plan and
the specification added cases 13 to 16, none of which was simulated when it was raised. The table keeps each failing case, how much it mattered,
the fix taken and the bench or run that shows it now.

Severity is *blocks* where the case, left alone, misses a limit of the specification, and *costs*
where it only eats margin, power or CPU time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At kit sf, -40 C and 1.62 V, M1 leaves a written 0 at 0.94 V. A moderately skewed sensing
       inverter trips at 0.97 V there, and a strongly skewed one trips above VDD - 0.2 V at kit fs,
       85 C and 1.98 V.
     - blocks
     - Write-assist line WAL on the source of M4, raised inside the WWL pulse, so that M5 finishes
       every 0. The skew stays moderate.
     - write_zero and write_one at every corner; the write bench prints the 0 that M1 leaves alone
       (write0_m1_alone_v) and the FP settling time (fp_settle_ns).
   * - 2
     - In this kit the section sf is fast NMOS with slow PMOS and fs the reverse, so corners named
       from the library header test the easy ends of the storage-node window.
     - blocks
     - Corners named after the sections: sf_cold and fs_hot.
     - The locked corners; every row that runs at every corner.
   * - 3
     - At kit sf, 85 C and 1.98 V, M1 at 0.42/0.15 leaks less than M5 at 0.42/1, so a stored 1
       falls without end. ngspice's default gmin adds about 2 pA a junction.
     - blocks
     - M1 off current at least three times that of M5 at kit sf, 85 C. Hold and standby decks set
       gmin to 1e-15 S.
     - hold_one at every corner; hold_one_sf_hot; the final slope of the worst 1
       (hold1_slope_v_per_ms) and hold_one_settled.
   * - 4
     - Kickback of 17 StrongARMs into the shared VREF node drops it 0.25 to 0.45 V, against 0.05 to
       0.1 V on one RBL, which a margin taken at the strobe does not see.
     - blocks
     - A kit MIM capacitor of about 0.5 pF on VREF, a selector time constant of at most 10 ns and
       an idle cycle before each search read.
     - read_margin; the margin bench also prints the margin at the end of the decision
       (margin_end_mv).
   * - 5
     - Once RBL of a column reading a 1 has fallen about a threshold, every unselected 1 feeds
       current from its RWL at VDD, about 150 uA a column.
     - costs
     - RWL is released with SAE.
     - active_power; the read bench reads from a column of all ones but one row.
   * - 6
     - With a strong skew, M4 at 0.42/25 loads SN with about 120 fF and a write takes 11 to 12 ns.
     - blocks
     - Moderate skew with the WAL assist; pulses timed by their own chains.
     - write_zero and write_one at every corner.
   * - 7
     - A bench of the column alone measures SAE to Q, not clock to output, and its one-cell RWL
       carries no row current.
     - blocks
     - The read bench drives the column through the control and the read decoder, with 16 more
       cells holding 1 on the read row.
     - read_access.
   * - 8
     - Calibration plus 64 cycles with about 4,000 MOSFETs is near an hour and 3.6 GB a run.
     - blocks
     - Function and power with CAL_BYPASS high; READY in a startup bench of its own; wide
       single-device word-line drivers; signoff run with -j sized to memory.
     - Device count and the CPU time of one macro run, in the README.
   * - 9
     - CI is about twice its aim, and faults on the macro bench double it.
     - costs
     - Circuit faults on column benches; the margin bench on five columns and the read devices of
       the other twelve.
     - The CI log.
   * - 10
     - The standby budget was thin, and it named no Liberty corner for the state machine.
     - costs
     - ff_100C_1v95 named; budget 0.7, 0.45, 0.5 and 0.35 uA.
     - standby_current.
   * - 11
     - Standby current grows as stored 1s droop, which a short transient right after writing does
       not see.
     - blocks
     - The standby bench holds all zeros and all ones for 200 us each before measuring, and
       reports the worse.
     - standby_current.
   * - 12
     - VREF starts at VDD after SLEEP falls.
     - costs
     - A wake-up time in cycles; the standby bench wakes and reads the held data back.
     - standby_wake_read.
   * - 13
     - hold_one ran the sf section only at -40 C, where leakage is negligible, and accepted a 1 that
       is still falling at 200 us.
     - blocks
     - Own rows on the sf section at 85 C at both supply ends, and a row on the drop plus the final
       fall over another millisecond.
     - hold_one_sf_hot, hold_one_settled and hold_one_settled_sf_hot, 16 samples each. In the run
       that the README's results come from, the worst 1 there dropped 28 mV, and 64 mV with its
       final fall added.
   * - 14
     - The ready row passes when the calibration logic settles on a wrong code, since the startup
       bench prints only the cycle count.
     - blocks
     - The startup bench must read two words back and hold VREF at the final code 100 mV from the
       replica's bitline levels at the strobe. The logic is not built yet.
     - Listed in signoff/pending with the calibration logic.
   * - 15
     - Calibration that runs while SLEEP is high reads a replica that never moves and raises READY
       with a code at the end of the range.
     - blocks
     - The calibration logic takes SLEEP, keeps a finished code and READY through it, and holds off
       or restarts an unfinished search until SLEEP is low and VREF has settled. Not built yet.
     - Listed in signoff/pending with the calibration logic.
   * - 16
     - The strobe comes from a kit-cell chain that fast PMOS shortens, while the slow NMOS read
       device develops the bitline as at ss, so fs at -40 C and 1.62 V may leave the least margin.
     - blocks
     - The margin bench takes its strobe from the control's own chain. Own row on the fs section at
       -40 C and 1.62 V.
     - read_margin_fs_cold, 16 samples. In the run that the README's results come from, the case
       held in direction but not in size: 198 mV at fs, -40 C against 253 mV at ss_cold.
