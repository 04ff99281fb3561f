Design review
=============

Before any design work the plan was reviewed from the requirements and the plan alone, working
concrete cases by hand and with single-device runs in the kit (cases 1 to 12). A second reading of
the plan and the specification added four more, none of which was simulated when it was raised.
When the first cut drew 175 uA in standby, the change to the cell and the feedback supply was
reviewed again (cases 13 to 20, numbered as in the plan). Cases 21 to 24 came from the extracted
layout of the drawn column. A third reading took the calibration logic, power-up and the wake from
standby (cases 25 to 31, numbered as in the plan's third round). Each table keeps the failing case, how
much it mattered, the fix taken and the bench or run that shows it now.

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

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - hold_one ran the sf section only at -40 C, where leakage is negligible, and accepted a 1 that
       is still falling at 200 us.
     - blocks
     - Own rows on the sf section at 85 C at both supply ends, and a row on the drop plus the final
       fall over another millisecond.
     - hold_one_sf_hot, hold_one_settled and hold_one_settled_sf_hot, 16 samples each. In the run
       that the README's results come from, the worst 1 there dropped 15.7 mV, and 61 mV with its
       final fall added.
   * - 2
     - The ready row passes when the calibration logic settles on a wrong code, since the startup
       bench prints only the cycle count.
     - blocks
     - The startup bench must read two words back and hold VREF at the final code 100 mV from the
       replica's bitline levels at the strobe. The logic is not built yet.
     - Listed in signoff/pending with the calibration logic.
   * - 3
     - Calibration that runs while SLEEP is high reads a replica that never moves and raises READY
       with a code at the end of the range.
     - blocks
     - The calibration logic takes SLEEP, keeps a finished code and READY through it, and holds off
       or restarts an unfinished search until SLEEP is low and VREF has settled. Not built yet.
     - Listed in signoff/pending with the calibration logic.
   * - 4
     - The strobe comes from a kit-cell chain that fast PMOS shortens, while the slow NMOS read
       device develops the bitline as at ss, so fs at -40 C and 1.62 V may leave the least margin.
     - blocks
     - The margin bench takes its strobe from the control's own chain. Own row on the fs section at
       -40 C and 1.62 V.
     - read_margin_fs_cold, 16 samples. In the run that the README's results come from, the case
       held for the first cut (198 mV at fs, -40 C against 253 mV at ss_cold) but not for the
       sampled amplifier (299 mV at fs, -40 C over 8 seeds against 244 mV at ss_cold).

Review of the standby change
----------------------------

The first cut drew 175 uA in standby with all ones at ff_hot, through the lvt pull-up M3 of every
stored 1 and through M1 at L=0.15 into every stored 0. The answer was the feedback supply FBVDD
and a resized M1 and M5. Cases 13 to 17 come from reading that change against the kit's leakage
and mismatch figures and the first-cut netlists, and 18 to 20 from the first cut's read waveforms
at tt and sf_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13
     - A keeper three times M5's leakage does not make a stored 1 an equilibrium. M1 at 0.7/0.18
       against M5 at 0.42/8 has a median ratio of 2.5, 2.4 sigma of the kit's mismatch from a lost
       1, about one cell in 120.
     - blocks
     - M1 takes two fingers of 0.7/0.18 (W=1.4, nf=2), which keeps with about 10 pA at kit sf,
       85 C and passes about 3 nA into a stored 0 at ff_hot. M5 is 0.42/4, the shortest that
       keeps 5 sigma (case 14).
     - Own row keeper_sigmas_sf_hot: 48 cells of the real bitcell in one run, two seeds, at kit sf,
       85 C and both supply ends. hold_one_sf_hot and hold_one_settled_sf_hot with 16 seeds.
   * - 14
     - A longer M5 loads FP in every write. At 0.42/8 FP took 6.9 ns to rise at ss_cold and 9.0 ns
       at sf_cold, and a write of 0 there ended near 1 V.
     - blocks
     - M5 at 0.42/4, and the WAL pulse and the WAL-to-WWL gap timed by copies of the cell's
       inverter in the control, so that each is at least twice FP's rise or fall at ss_cold and
       sf_cold. A write now ends 12 to 14 ns after the clock edge at the cold corners, so the
       address and data latches stay shut while an access is under way.
     - write_zero and write_one at every corner; the write bench prints fp_rise_ns, fp_settle_ns,
       the pulse and the gap.
   * - 15
     - A write right after SLEEP falls meets FBVDD still low, so M3 gives no assist and a 0 stays
       near 0.9 V.
     - blocks
     - The first access after SLEEP falls waits the wake-up time, 80 ns (4 cycles at 50 MHz), which
       covers VREF. FBVDD is back within 10 mV of VDD 0.4 ns after SLEEP falls.
     - Own row write_zero_wake at ss_cold and sf_cold: the write bench starts in standby with FBVDD
       at its standby level and writes a 0 at the first edge allowed.
   * - 16
     - The bitcell had no FBVDD port, so M3's source stayed on VDD.
     - blocks
     - Bitcell ports WWL WAL WBL RWL RBL FBVDD VDD VSS, M3's n-well on VDD, and the block
       feedback_supply: an 80/0.35 header while SLEEP is low and a 0.42/1 nfet diode from VDD
       while it is high. The write timing's copy of the cell puts its M3 on FBVDD too.
     - standby_current; the standby bench prints the cells' and the periphery's shares and FBVDD
       in each sleep.
   * - 17
     - The macro runs overran their CPU and memory budget: 3,489 MOSFETs, every node saved.
     - costs
     - Address and data latches in place of flip-flops, row decoders that decode inside their own
       word-line drivers, one NOR a row for the write assist, copies of the cell in place of
       delay chains; the macro and standby decks save only what their measures and the
       scoreboard read.
     - Device count, run times and memory in the README.
   * - 18
     - The read bench read against a VREF still 40 to 80 mV short of its code.
     - costs
     - Benches that read start VREF at its tap's level, and print its distance from the settled
       level at each strobe.
     - The read and margin benches' vref_error_mv.
   * - 19
     - The amplifier kicked a floating RBL down by 260 to 350 mV while it decided a 0, and a slow
       SAE edge let the dip decide (the sf_cold misread).
     - blocks
     - Both inputs are sampled onto small kit MIM capacitors through pfets that SAE opens, so the
       kick lands on two equal nodes and not on the bitline. SAE is driven by a stronger driver
       along a distributed wire.
     - Own rows read_dip at every corner, sae_edge, and read_decisions and read_decisions_fs_cold
       with 16 seeds at ss_cold and at fs, -40 C, 1.62 V; function_corners.
   * - 20
     - The default trapezoidal integration rang on the kit's fast edges.
     - costs
     - Gear integration for every simulation of the sign-off.
     - Every bench; the README's figures come from a run with it.
   * - 21
     - In the first drawn amplifier SAMPLE_REF coupled 571 aF to SAE and SAMPLE_RBL 290 aF, about
       35 mV of offset as SAE rises.
     - costs
     - Tail track between SAE and the sampled tracks, which swap over at the axis (321 and
       293 aF).
     - read_margin, read_decisions and read_margin_fs_cold with 16 seeds on the extracted column.
   * - 22
     - That reordering put the sampled tracks 884 aF apart, and the 1's trip moved from code 4 to
       codes 7 to 11. At code 8 on the REF pins the macro read 264 of 512 bits at tt.
     - blocks
     - The REF pins carry code 19, the middle of the window, wherever calibration is bypassed. A
       shield between the sampled tracks is not drawn yet.
     - function_typical, function_corners, read_access and standby_wake_read on the extracted
       column.
   * - 23
     - The extracted bitlines carry 22 fF (RBL) and 29 fF (WBL) of wire against the 8 fF
       estimated, since the cell tile is 6.85 um tall.
     - costs
     - None. Read access rose from 3.81 to 4.03 ns at ss_cold (clean-clone run of 835f74f), against
       8 ns.
     - read_access, the write rows and function_corners on the extracted column.
   * - 24
     - After the all-zeros sleep at ff_hot, the first read on the extracted column, at code 19,
       returned all ones (112 of 128 bits). The other seven reads were right, and VREF was
       within 4 uV of its level.
     - blocks
     - The read never started, which case 25 explains. The amplifier was not at fault.
     - standby_wake_read.
   * - 25
     - At the fourth edge after SLEEP fell, RE had been high for 10 ns and the read register's
       reset was released, yet the register (dfrtp_1) stayed low. PRE_N, RWL0 and SAE never moved
       and DOUT kept its start-up value. ngspice at its default reltol stepped across the clock
       edge faster than the flop's master latch resolved, at ff_hot only.
     - blocks
     - Benches that sleep take an accuracy that resolves every flop edge after a quiet interval,
       chosen by run time on a deck of the control alone.
     - Own row control_wake at every corner (4 of 4 reads), standby_wake_read at ff_hot (128 of
       128 bits), clean-clone run of 66eeeb0.
   * - 26
     - A bench that holds RST_N high from time zero never resets the logic, and with the pins
       ignored while READY is low its first accesses are lost.
     - blocks
     - Every bench that holds the logic keeps RST_N low from time zero, releases it at a rising
       edge and starts its accesses once READY is high. The scoreboard fails any access made
       while READY is low.
     - The macro, standby and startup benches with the scoreboard's READY check (no access before
       READY in any run of the clean-clone run of 66eeeb0).
   * - 27
     - A logic that samples SLEEP on CLK cannot see a sleep with the clock stopped, so READY stays
       high and a read on the first edge after SLEEP falls meets VREF 0.2 V above its code.
     - blocks
     - SLEEP clears READY and the wake-up count asynchronously and restarts an unfinished search.
       SLEEP changes only while CLK is low.
     - Own rows standby_ready_zeros and standby_ready_ones (READY low through both sleeps) and
       standby_wake_read; flow_setup and flow_hold include SLEEP's recovery and removal.
   * - 28
     - function_corners is locked on the macro bench, so five calibrated runs of macro length come
       on top of the bypassed ones and push CI past its time.
     - costs
     - The startup bench stops after READY and two rows read back. The margin bench, the largest
       sum of run time, takes steps as large as the macro's.
     - The clean-clone run of 66eeeb0 took 61 minutes with the five startup runs (9 to 13
       minutes each); the README keeps its run table.
   * - 29
     - CAL_BYPASS or REF changed while READY is high moves VREF under every later read.
     - blocks
     - Both are held by latches that are open only while RST_N is low.
     - The logic's reset test; the logic bench, not built yet.
   * - 30
     - With the replica's data input tied high both searches find the same trip, and an inverted
       replica bit hides itself at code 15, yet READY rises.
     - blocks
     - The logic drives the replica's data through the control. A result is taken only when the
       0's trip lies at least 10 codes above the 1's, with one retry, after which READY stays low.
     - The startup bench's VREF against the replica's 1 and 0; the logic bench, not built yet.
   * - 31
     - A supply ramp leaves every cell with SN near 0.92 V and its sensing inverter conducting.
       FBVDD sags to 1.517 V at sf_cold, a write stretches past its cycle and the next read is
       swallowed (440 of 512 bits). The benches hid it with initial conditions.
     - blocks
     - While RST_N is low every WAL row is raised with WWL high, so every FP rises and M5 clears
       SN to 0. The access registers are cleared while RST_N is low.
     - Own row array_clear (30.8 ns at ss_cold); the startup bench from a supply ramp with no
       initial conditions, 32 of 32 bits at every corner, and the standby bench's first sleep
       straight after READY.
   * - 47
     - Kit cells simulated as netlists without junctions or wiring, so the model read 28% fast of
       them as drawn at tt.
     - blocks
     - Kit cells extracted in every bench, strobe chain retimed, packages remade.
     - model_committed_agreement; read_access at sf_cold.
