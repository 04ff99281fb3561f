Crossings
=========

The locked corners put slow devices with the cold, low supply and fast devices with the hot, high
supply. Each block's shortest bench was run once more at the corners of the specification's ranges
that they leave out. The corners are in crossings/crossings.toml and the runs are made by
``make crossings``, which calls ``signoff sim crossings/crossings.toml BENCH --corner CORNER -j 2``
for each bench and corner (the margin bench with ``--samples 0``, which leaves its 16-sample rows
out) and keeps the logs in build/crossings. Slow devices at -40 C and 1.62 V are the locked
ss_cold, which every bench already runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - res_high_po and MIM
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - fs_hot_low
     - fs (slow NMOS, fast PMOS)
     - 1.62 V
     - 85 C
     - typical
   * - sf_hot_low
     - sf (fast NMOS, slow PMOS)
     - 1.62 V
     - 85 C
     - typical
   * - sf_hot_high
     - sf
     - 1.98 V
     - 85 C
     - typical
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

Every row that the benches print was met at every crossing. No block stopped working, so no
crossing became an own row.

Cell and write path
-------------------

The write bench covers the cell, the write driver, the write decoder, the write assist, the
control's write chain and the feedback supply. The hold bench covers the cell's retention, with
16 mismatch samples at each crossing. Both ran on commit 28a9bb0, whose cell, write path and
feedback supply are those of the final design except that the copy of the cell in the write chain
took its M3 from VDD (it now takes it from FBVDD, which is within a few millivolts of VDD while a
write runs).

.. list-table::
   :header-rows: 1

   * - Corner
     - write0_v (V)
     - write1_drop_v (V)
     - write0_wake_v (V)
     - FP rise, settle (ns)
     - hold0_v worst of 16 (V)
     - hold1_drop_v worst of 16 (V)
     - settled 1 drop (V)
   * - ff_hot_low
     - 0.00030
     - -0.082
     - 0.00030
     - 0.19, 0.98
     - 0.00017
     - 0.00065
     - 0.00065
   * - fs_hot_low
     - 0.00090
     - -0.071
     - 0.00090
     - 0.06, 1.20
     - 0.00020
     - 0.00017
     - 0.00017
   * - sf_hot_low
     - 0.00071
     - -0.084
     - 0.00071
     - 0.66, 1.08
     - 0.0000087
     - 0.015
     - 0.057
   * - sf_hot_high
     - 0.000088
     - -0.103
     - 0.000088
     - 0.30, 0.87
     - 0.000011
     - 0.016
     - 0.061

The specification's limits are 0.1 V for a written 0, 0.15 V for a written 1's drop, 0.15 V for a
stored 0 and 0.2 V for a stored 1's drop. A negative drop is a 1 that ends above VDD.

Read path
---------

The read bench covers the precharge, the sense amplifier, the read decoder, the control's read
chain, the ladder and the selector with the MIM on VREF. The margin bench adds the code search
against the replica at the passive crossings.

The read and margin benches ran on the circuits of commit 83b5286.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read access, 1 and 0 (ns)
   * - ff_hot_low
     - 2.54, 2.45
   * - fs_hot_low
     - 3.04, 2.90
   * - sf_hot_low
     - 3.04, 2.94
   * - sf_hot_high
     - 2.04, 2.01
   * - ss_cold_rc_low
     - 3.88, 3.71
   * - ff_hot_rc_high
     - 1.78, 1.73

The specification's limit on read access is 8 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip of the 1, final code
     - Margin before and after calibration (mV)
     - Decisions right at the final code
     - RBL dip (mV)
     - Worst VREF error at a strobe (mV)
   * - ss_cold_rc_low
     - 2, 17
     - 283, 285
     - 10 of 10
     - 0
     - 7.7
   * - ff_hot_rc_high
     - 6, 19
     - 321, 306
     - 10 of 10
     - 0
     - 20.2

At both passive crossings the search for the 0 ran off the top of the ladder (code 32), which
is normal for a 0 that has not moved, so the final code is the midpoint against the end of the
range. The worst VREF error is taken over every strobe of the search, each of which follows a
code step by one idle cycle. The margin figures are nominal, without mismatch.
