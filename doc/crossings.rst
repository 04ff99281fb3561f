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
16 mismatch samples at each crossing. Both ran on the circuits of ddc46c3, with the drawn
column extracted and the kit cells simulated from their extracted layouts.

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
     - 0.0015
     - -0.072
     - 0.0015
     - -0.11, 0.92
     - 0.00017
     - 0.00056
     - 0.00056
   * - fs_hot_low
     - 0.0045
     - -0.065
     - 0.0045
     - -0.34, 1.16
     - 0.00025
     - 0.00012
     - 0.00012
   * - sf_hot_low
     - 0.0067
     - -0.074
     - 0.0067
     - 0.56, 0.89
     - 0.0000050
     - 0.014
     - 0.131
   * - sf_hot_high
     - 0.00066
     - -0.091
     - 0.00066
     - 0.13, 0.76
     - 0.0000063
     - 0.015
     - 0.139

The specification's limits are 0.1 V for a written 0, 0.15 V for a written 1's drop, 0.15 V for a
stored 0 and 0.2 V for a stored 1's drop. A negative drop is a 1 that ends above VDD. FP's rise
runs from WAL rising, and is negative where M3 lifts FP before WAL is halfway up, as it does when
hot with fast PMOS.

Read path
---------

The read bench covers the precharge, the sense amplifier, the read decoder, the control's read
chain, the ladder and the selector with the MIM on VREF. The margin bench adds the code search
against the replica at the passive crossings.

The read and margin benches ran on the circuits of ddc46c3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read access, 1 and 0 (ns)
   * - ff_hot_low
     - 2.99, 3.01
   * - fs_hot_low
     - 3.70, 3.67
   * - sf_hot_low
     - 3.66, 3.71
   * - sf_hot_high
     - 2.49, 2.51
   * - ss_cold_rc_low
     - 4.75, 4.74
   * - ff_hot_rc_high
     - 2.14, 2.13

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
     - 5, 17
     - 266, 267
     - 10 of 10
     - 0
     - 6.3
   * - ff_hot_rc_high
     - 12, 21
     - 139, 244
     - 10 of 10
     - 0
     - 20.1

At both passive crossings the 0's trip was code 30. The worst VREF error is taken over every
strobe of the search. The margin figures are nominal, without mismatch, and the margin before
calibration is taken at code 8.
