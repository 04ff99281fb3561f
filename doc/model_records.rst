Records made with the model
===========================

Two records are too long for the transistor benches, so they run on the real-number model
(``model/arbor_hold.sv``) in Icarus. The model instantiates ``rtl/calibration.sv`` as it is, so
its search is the one the macro runs, and it takes every parameter from a package that the model
bench writes from block simulations at one supply and temperature. Each record below names the
model bench runs it used. Both are repeated by ``make records-model``.

The parameter runs were made on the circuits of ddc46c3 with ``signoff sim
build/records/arbor_hold.toml model --corner tt --at vdd=V --at temp=T --out
build/records/model_V_T``, the configuration being the copy that ``make records`` writes from
``signoff/arbor_hold.toml``, with the kit cells simulated from their extracted layouts. The run at
1.8 V and 27 C is the tt corner. At the nine points the model bench's read access agreed with the
transistor read within 7.0 to 9.1 % (``access_error_pct``, 7.8 % at tt against the limit of
20 %).

Shmoo
-----

``tb/shmoo.sv`` resets the model with CAL_BYPASS low, waits for READY, then writes a checkerboard
into the 16 words and reads them back, and does the same with the inverse. Every word is checked
just before the edge after its read, so a read slower than the cycle fails. A point passes when
READY rises within 64 cycles of RST_N and all 512 bits read right. The access is the model's
slowest clock-to-DOUT of the reads. ``scripts/model_records.tcl shmoo`` compiles the bench once
for each parameter run and simulates it at each clock, and writes ``build/records/shmoo/shmoo.log``.

Command: ``make records-shmoo``, which runs ``tclsh scripts/model_records.tcl shmoo
build/records/shmoo build/records/model_V_T ...`` over the nine parameter runs
(1.62, 1.8 and 1.98 V at -40, 27 and 85 C).

.. list-table::
   :header-rows: 1

   * - Supply (V)
     - Temperature (C)
     - Passes (MHz)
     - Fails (MHz)
     - Access (ns)
     - Code
   * - 1.62
     - -40
     - 25, 50, 75, 100, 150
     - 200, 250, 300
     - 3.51
     - 16
   * - 1.62
     - 27
     - 25, 50, 75, 100, 150
     - 200, 250, 300
     - 3.37
     - 16
   * - 1.62
     - 85
     - 25, 50, 75, 100, 150
     - 200, 250, 300
     - 3.32
     - 16
   * - 1.8
     - -40
     - 25 to 200
     - 250, 300
     - 2.62
     - 16
   * - 1.8
     - 27
     - 25 to 150
     - 200, 250, 300
     - 2.65
     - 16
   * - 1.8
     - 85
     - 25 to 150
     - 200, 250, 300
     - 2.68
     - 17
   * - 1.98
     - -40
     - 25 to 200
     - 250, 300
     - 2.14
     - 16
   * - 1.98
     - 27
     - 25 to 200
     - 250, 300
     - 2.22
     - 16 to 17
   * - 1.98
     - 85
     - 25 to 200
     - 250, 300
     - 2.30
     - 17 to 18

The clocks were 25, 50, 75, 100, 150, 200, 250 and 300 MHz, 72 points in all, of which 49 passed
and 23 failed (``shmoo_failures = 23``). Every point that passed read 512 of 512 bits with READY
at 42 cycles. Every failure is the same one: READY never rose, because the search was refused.
The logic runs on the falling edge and takes the replica's decision half a cycle after the read's
rising edge, while the model's replica decides after SAE (2.75 ns after the edge at 1.62 V and
27 C) plus its decision time (0.44 ns). Above about 155 MHz at 1.62 V the search therefore reads
the previous decision and refuses the window. The data reads themselves, at 3.5 ns at most, would
fit every clock up to 250 MHz.

Note that the model has no write timing. On transistors a write ends 14.6 ns after the edge at
ss_cold and 16.4 ns at sf_cold, so above about 68 and 61 MHz there a write would not end inside
its cycle, and the shmoo above cannot show that. The transistor macro is held at 50 MHz at
every corner and read 512 of 512 bits at 100 MHz at tt (build/records/macro_100mhz).

.. figure:: shmoo.png

   The shmoo above (``scripts/plots.tcl``, from build/records/shmoo/shmoo.log).

Calibration over offset draws
-----------------------------

``tb/offset_draws.sv`` resets the model 1,000 times. Before each release every one of the 17
amplifiers gets an input-referred offset drawn from a Gaussian with the sigma of the model
bench's offset spread (``offset_sigma_v``, the spread of the offset deck over eight fixed seeds),
with ``$dist_normal`` from seed 1. The search then runs as in the macro. For each draw it prints
the code chosen, the replica's trips, READY's cycle count and the margin left on each side, or a
refusal when READY has not risen 200 cycles after RST_N. The margin of a side is the number of
code steps VREF could move toward it and every amplifier would still read right, the worst of
the 17 at that draw's code (it uses the model's ``trip_code`` with each amplifier's offset in
turn), and one step is the ladder's tap spacing.

Command: ``make records-offsets``, which runs ``tclsh scripts/model_records.tcl offsets
build/records/offsets build/records/model_1.8_27`` (parameters at 1.8 V and 27 C), leaving every
draw in ``build/records/offsets/offset_draws.log`` and the summary in ``summary.txt``.

The offset sigma from the model bench was 15.1 mV, and one tap step 18.8 mV.

.. list-table::
   :header-rows: 1

   * - Result over 1,000 draws
     - Value
   * - Refused (READY low)
     - 0
   * - Code chosen
     - 15 in 125 draws, 16 in 860, 17 in 15
   * - 1's trip
     - 0 in 857 draws, 1 in 128, 2 in 15
   * - 0's trip
     - 29 in 8 draws, 30 in 118, 31 in 874
   * - READY
     - 42 cycles in every draw
   * - Margin on the 1's side, worst and median
     - 12 and 14 codes (225 and 263 mV)
   * - Margin on the 0's side, worst and median
     - 12 and 14 codes (225 and 263 mV)

No draw was refused. The window between the trips was at least 27 codes, far from the 10 that
the logic requires, because in the model the 1's trip sits at the bottom of the ladder and the
0's at the top. On transistors the 1's trip is 7 at tt (build/records/margin_tt), so these
margins on the 1's side are wider than the macro's by five to seven codes
(doc/failures/model-one-below-ladder.rst).
