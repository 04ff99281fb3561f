arbor-hold datasheet
====================

arbor-hold is a 256-bit refresh-free gain-cell eDRAM macro in SKY130, organised as 16 words of 16
bits. Each bit is held on the gate of the read device of a pseudo-static gain cell, whose own
sensing inverter sinks the write device's leakage from a stored 0, so data is kept with no refresh
and no clock. In standby the cells' feedback supply (FBVDD) drops about 0.5 V below VDD when hot,
the reference ladder and sense amplifiers are off and the clock may stop. A replica column gives the
calibration logic a stored 1 and a stored 0 to read after reset. The logic searches the 5-bit code
of the res_high_po reference ladder for the trip point of each, sets the code midway and raises
READY.

A write takes one cycle and a read takes one cycle, with data out 2.9 ns after the clock edge at
tt. The macro is specified at 50 MHz and runs at 100 MHz at tt.

Pins
----

============ ========= ==================================================================
Pin          Direction Function
============ ========= ==================================================================
VDD, VSS     supply    1.62 to 1.98 V
CLK          in        each rising edge starts an access, and the calibration logic runs on
                       the falling edge
ADDR[3:0]    in        word address
WE           in        write in this cycle
RE           in        read in this cycle (never with WE)
DIN[15:0]    in        write data
DOUT[15:0]   out       read data, held until the next read
RST_N        in        low clears the array and the logic; its rising edge starts calibration
CAL_BYPASS   in        1 at reset takes the code from REF and skips the search
REF[4:0]     in        reference code used while CAL_BYPASS is 1
SLEEP        in        standby: ladder and amplifiers off, FBVDD lowered, clock ignored
READY        out       high when the macro may be accessed: low from reset until the code is
                       set, while SLEEP is high and for the wake-up time after it falls
============ ========= ==================================================================

WE, RE, ADDR and DIN are taken only while READY is high. While READY is low the control ignores
them and takes the calibration logic's own accesses of the replica rows instead.

Operating conditions
--------------------

=============================== ==================================================
Condition                       Range
=============================== ==================================================
Supply (VDD)                    1.62 to 1.98 V
Temperature                     -40 to 85 C
Clock                           50 MHz at every corner, 100 MHz at tt (stretch)
Hold without refresh or clock   200 us at every corner, 1 ms at ff_hot (stretch)
=============================== ==================================================

The corners below are the sign-off's: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot (ff,
1.98 V, 85 C), sf_cold (sf, 1.62 V, -40 C) and fs_hot (fs, 1.98 V, 85 C). In this kit the sf
section gives fast NMOS and slow PMOS, and fs the reverse.

Timing
------

Every access starts on a rising edge of CLK. The benches set WE, RE, ADDR and DIN at the falling
edge before that and hold them until the next falling edge.

============= ============================ ========================================================
Operation     Cycles                       Time
============= ============================ ========================================================
Write         1                            ends 5.9 ns after the edge at tt, 14.6 ns at ss_cold and
                                           16.4 ns at sf_cold
Read          1                            DOUT valid 2.87 ns after the edge at tt, 4.74 ns at
                                           ss_cold (the slowest corner)
Calibration   42 from RST_N rising         840 ns at 50 MHz, at every corner
Bypass        READY on the 4th falling     70 ns after RST_N rises with a rising edge, at 50 MHz
              edge after RST_N rises
Wake-up       READY on the 4th falling     the first access 80 to 88 ns after SLEEP falls at
              edge after SLEEP falls       50 MHz (100 ns in the standby bench)
============= ============================ ========================================================

In a write the selected WWL falls about 1 ns after the edge, and the row's write-assist line (WAL)
is pulsed high while WWL is low (9.0 ns at ss_cold and 10.8 ns at sf_cold), which lets the cell
finish a written 0. In a read the precharge ends at the edge, the selected RWL falls and each
stored 1 discharges its bitline, and SAE rises from a delay chain of kit cells (2.15 ns after the
edge at tt, from the model bench's control deck). RWL rises again with SAE. Both pulses come from
delay chains rather than from the falling edge, so the same timing serves 100 MHz.

Pin rules
~~~~~~~~~

- RST_N must be low from time zero through the supply ramp and for at least 100 ns after VDD is in
  range. While it is low every cell is cleared to 0 (30.8 ns at ss_cold), so no cell stays at the
  mid level that the ramp leaves.
- RST_N, SLEEP, CAL_BYPASS and REF change from 2 ns after a falling edge of CLK up to the next
  rising edge. RST_N is released at a rising edge in every bench, so the logic takes it on the
  falling edge half a cycle later.
- SLEEP changes only while CLK is low. READY falls at once when SLEEP rises, with or without a
  clock, and rises again on the fourth falling edge after SLEEP falls, when FBVDD and VREF are
  back. The clock may stop while SLEEP is high.
- CAL_BYPASS and REF are taken while RST_N is low and held until the next reset. A change while
  RST_N is high has no effect.
- The first access comes on a rising edge after READY is high.

Calibration writes a 1 into replica row 0 and a 0 into replica row 1, and every data column of
those two rows takes the same value, so rows 0 and 1 must be written again after every reset. The
search takes the highest code at which each row still reads 0, and each of its ten reads follows
two cycles in which VREF settles. A window of fewer than 10 codes between the two trips is
refused. The writes and searches then run once more, and READY stays low until the next reset if
the second window is refused too.

Results
-------

Each figure is marked by the netlist that made it: *extracted* for the drawn data column (its
capacitance extraction) with the rest of the macro as schematic, *schematic*, or *model* for the
real-number model. The kit's standard cells in every transistor figure are simulated from the
kit's layouts as extracted (junctions and wiring, capacitance only). Where the logic takes part it
runs as RTL in Icarus inside ngspice. Figures come from two sets of runs:

- CC: the clean-clone run of ``.ci/run`` on commit 0b62503, as quoted in the README.
- R: runs made for this datasheet, each in its own folder under ``build/records`` (named in
  brackets), on the circuits of ddc46c3, which are those of 0b62503. They were made with ``signoff
  sim build/records/arbor_hold.toml BENCH --corner C --out build/records/NAME``, the configuration
  being the copy that ``make records`` writes, and ``make records`` repeats them.

Rows with mismatch take the worst of 16 fixed seeds in CC. The R runs of the margin and hold
benches are the nominal device without mismatch (``--samples 0``).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Netlist
     - Run
   * - Checkerboard and inverse (bits)
     - 512
     - 512
     - 512
     - 512
     - 512
     - 512
     - extracted
     - CC
   * - Read access (ns)
     - 8
     - 2.87
     - 4.74
     - 2.15
     - 4.25
     - 2.52
     - extracted
     - CC, and R (read_tt) at tt
   * - Written 0 (mV)
     - 100
     - 0.49
     - -12.4
     - 0.30
     - 36.6
     - 0.91
     - extracted
     - CC
   * - Written 1, drop below VDD (mV)
     - 150
     - -84
     - 45
     - -87
     - 8.5
     - -81
     - extracted
     - CC
   * - Stored 0 after 200 us (mV)
     - 150
     - 0.00
     - 0.00
     - 0.20
     - 0.00
     - 0.27
     - extracted
     - CC
   * - Stored 1 after 200 us, drop (mV)
     - 200
     - -11
     - -73
     - 0.59
     - -70
     - 0.12
     - extracted
     - CC
   * - Read margin after calibration (mV)
     - 100
     -
     - 217
     -
     -
     -
     - extracted
     - CC
   * - Read margin, nominal device (mV)
     -
     - 279
     -
     -
     -
     -
     - extracted
     - R (margin_tt)
   * - Read margin before calibration, code 8 (mV)
     -
     - 285
     - 257
     -
     -
     -
     - extracted
     - R (margin_tt) at tt, CC at ss_cold
   * - READY (cycles from RST_N rising)
     - 64
     - 42
     - 42
     - 42
     - 42
     - 42
     - extracted, logic as RTL
     - CC
   * - Active power at 50 MHz (uW)
     - 500
     - 438
     -
     -
     -
     -
     - extracted
     - CC
   * - Active power at 100 MHz (uW)
     -
     - 795
     -
     -
     -
     -
     - extracted
     - R (macro_100mhz)
   * - Standby, worse pattern (uA)
     - 2
     -
     -
     - 1.966
     -
     -
     - extracted, logic from Liberty
     - CC
   * - Checkerboard at 100 MHz (bits)
     - 512
     - 512
     -
     -
     -
     -
     - extracted
     - CC, and R (macro_100mhz)
   * - Stored 0 and 1 after 1 ms (mV)
     - 150 and 200
     -
     -
     - 0.13 and 0.35
     -
     -
     - extracted
     - CC, and R (hold_ff_hot)
   * - Model read access against transistors (%)
     - 20
     - 7.8
     -
     -
     -
     -
     - model
     - CC, and R (model_1.8_27)
   * - Logic bench failures
     - 0
     - 0
     -
     -
     -
     -
     - model
     - CC

A negative drop is a 1 that ends above VDD. The margin is VREF against the bitline at the strobe
for the weaker of a 1 and a 0. ss_cold leaves the least of it, and CC gives that row at ss_cold
alone, as the specification asks. The calibrated code was 18 at tt in R (margin_tt).

Standby
-------

The standby bench powers the macro up from a supply ramp, releases RST_N with CAL_BYPASS high,
sleeps straight after READY with the zeros that the reset left, then writes ones into every row
and sleeps again. Each pattern is held 200 us with the clock stopped, and the current is the
average over the last 10 us. The logic's share is the Liberty leakage of its routed netlist
(``build/flow/results/sky130hd/calibration/base/calibration_cells.v``, 215 cells and 382 fill and
tap cells) from ``scripts/logic_leakage.tcl``, over the Liberty's own supply. The kit's
sky130_fd_sc_hd Liberty has tt, ss and ff corners only, so each macro corner takes the one below:

======== ===================== =========== ==============================================
Corner   Liberty               Logic (nA)  Reason
======== ===================== =========== ==============================================
tt       tt_025C_1v80          0.40        the same corner
ss_cold  ss_n40C_1v60          0.08        the same section, temperature and supply
ff_hot   ff_100C_1v95          1,036       the specification's choice, 15 C hotter
sf_cold  ff_n40C_1v65          0.12        no skewed Liberty, and the fast one leaks more
fs_hot   ff_100C_1v95          1,036       no skewed Liberty, and the fast one leaks more
======== ===================== =========== ==============================================

Standby current in nA, and FBVDD in each sleep (R, each corner's run named in the last column).
The cells' share comes from two groups of 16 cells held beside the macro on supplies of their
own, and is below 0.1 nA where the table says so.

.. list-table::
   :header-rows: 1

   * - Corner
     - All zeros, macro (cells)
     - Ones, macro (cells)
     - FBVDD, zeros and ones (V)
     - Logic
     - Total, worse pattern
     - Run
   * - tt
     - 4.23 (2.02)
     - 1.18 (0.90)
     - 1.723, 1.535
     - 0.40
     - 4.63
     - standby_tt
   * - ss_cold
     - 108.0 (0.13)
     - 108.0 (below 0.1)
     - 1.627, 1.633
     - 0.08
     - 108.1
     - standby_ss_cold
   * - ff_hot
     - 930.8 (821.8)
     - 93.7 (49.7)
     - 1.685, 1.454
     - 1,035.5
     - 1,966.3
     - standby_ff_hot
   * - sf_cold
     - 0.29 (0.13)
     - 0.20 (below 0.1)
     - 1.626, 1.642
     - 0.12
     - 0.41
     - standby_sf_cold
   * - fs_hot
     - 1,040.9 (736.0)
     - 96.0 (44.2)
     - 1.650, 1.405
     - 1,035.5
     - 2,076.4
     - standby_fs_hot

The ff_hot run gave the same 1.966 uA as CC. Every run also read 128 of 128 bits back on the first
edges with READY high after each wake-up, and READY stayed low through both sleeps.

Only the ff_hot figure is held to the 2 uA limit. A stored 0 takes about 3 nA from its write
bitline through M1 at ff_hot, which sets the macro's share with all zeros, and the logic's Liberty
leakage is the largest single part of the total there. At both cold corners the leakage that
would pull FBVDD down is too small, so FBVDD stays near VDD in standby (up to 22 mV above it), which
costs nothing there. The periphery at ss_cold draws 108 nA in both patterns, against at most
2.2 nA at tt and 0.3 nA at sf_cold. Its source has not been found yet
(doc/failures/standby-periphery-ss_cold.rst).

Active power
------------

The macro bench writes and reads a checkerboard and its inverse, alternating a write and a read
each cycle, with CAL_BYPASS high and code 19 on REF, and averages the supply current over the
accesses. At tt it drew 438 uW at 50 MHz (CC) and 795 uW at 100 MHz (R, macro_100mhz),
against 500 uW at 50 MHz. The calibration logic runs in Icarus, so its own switching is not
included.

Read noise
----------

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the
amplifier's noise is an estimate from ``.noise``, made by ``benches/records/sense_noise.sp`` at
tt with code 19 (R, noise_tt, run with ``build/records/noise/arbor_hold.toml``). That copy of the
configuration has no ``[spice]`` options, because KLU breaks ``.noise``. The estimate has two
parts:

- Sampling. With SAE low each input is sampled on its MIM capacitor through a PMOS switch. The
  noise integrated on each sampled node up to 10 THz is 595 uV rms, the kT/C of about 11.7 fF,
  and the ladder behind VREF adds less than 1 uV to the reference side. Both sides together give
  842 uV rms.
- Integration. With SAE high the input pair integrates onto its drains. The deck holds the sampled
  nodes at the tap's level and the drains near VDD through resistors that make no noise, which
  puts the pair where it is during integration, and reads the noise between the drains referred
  to the bitline input: 16.0 nV/rtHz in its white region (100 MHz). A transient of the same
  amplifier on 10 mV of input puts the end of integration, where an output has fallen 0.4 V,
  122 ps after SAE's midpoint. Over the noise bandwidth of that window, 1/(2 x 122 ps), this is
  1.02 mV rms.

Together the estimate is 1.33 mV rms at the amplifier's input, against the worst read margin of
217 mV (ss_cold, CC) and 279 mV for the nominal device at tt, so the margin is more than 150 times
the noise. Flicker noise, 1.3 uV/rtHz at 1 kHz, moves far slower than a read and acts as a small
offset. The bitline's own kT/C when its precharge turns off, and the noise of the cell's read
current, are not in this estimate.

The run checks that the kit's devices make noise in ``.noise``. At VREF the noise integrates to
83 uV rms against 90 uV for the kT/C of the 16 by 16 um MIM alone, and one res_high_po segment of
the ladder next to the tap gives 1.6 nV/rtHz of VREF's 11.6 nV/rtHz at 1 MHz. The input device
gives 4.5 nV/rtHz of the 6.4 nV/rtHz between the drains, and the tail, which is common to both,
none.

Layout
------

One data column is drawn: 16 cells, the precharge, the write driver and the sense amplifier in
10 by 143.5 um (1,435 um2). Seventeen columns abut into the array, 170 by 143.5 um (24,400 um2).
The control, decoders, write assist, ladder, selector and feedback supply are not drawn yet.

.. figure:: column.png

   The drawn column, turned on its side: cells 0 to 15 from the left, then the precharge, the
   write driver and the sense amplifier.

.. figure:: layout_cell.png

   Cell 2 of the column, 10 by 6.85 um. WBL runs on met2 at x = 2 and RBL at x = 8, with the row
   lines on met3 across.

.. figure:: layout_sense_amp.png

   The sense amplifier, 10 by 20.3 um, with its two sampling MIM capacitors on either side and
   the input and cross-coupled pairs interdigitated in two fingers each, mirrored about the
   column's axis.

The pictures are made by ``scripts/layout_png.py`` in KLayout from ``build/layout/column.gds``
(``make plots``).

Plots
-----

The plots are made by ``scripts/plots.tcl`` with gnuplot from the runs that each caption names
(``make plots``).

.. figure:: read_tt.png

   A read of a 1 (row 3) and a 0 (row 7) at tt with code 19 on REF (R, read_tt). The bitline of
   the 1 falls below VREF by the strobe, and DOUT follows SAE.

.. figure:: margin_code.png

   Margin against the code, from one read of a 1 and one of a 0 at the calibrated code (18) at tt
   (R, margin_tt). Each tap is taken at the two strobes, so the lines show what each code would
   have left. The search lands where both sides keep 279 mV or more.

.. figure:: hold.png

   A stored 0 and a stored 1 over 1 ms without refresh, cells 0 and 1 of the extracted column
   (R, hold_tt and hold_ff_hot). The written 1 starts above VDD and settles toward it.

.. figure:: standby.png

   Standby by corner and pattern, macro plus the logic's Liberty leakage (R, standby_tt,
   standby_ss_cold, standby_ff_hot, standby_sf_cold and standby_fs_hot).

.. figure:: shmoo.png

   The model's shmoo at tt over supply, temperature and clock: calibration, then a checkerboard
   and its inverse (model, build/records/shmoo). Every failure is a refused search, because the
   logic takes the replica's decision half a cycle after the read's edge. doc/model_records.rst
   gives the record and the runs it used.

What is not met
---------------

Every row of the specification is met in the runs above, and ``signoff/pending`` is empty (CC
ended SIGNOFF PASS). The points below are met with little
room, are budgets of the plan rather than limits, or were not run:

- Standby at ff_hot is 1.966 uA (CC) against 2 uA. The logic's Liberty leakage there, 1.036 uA,
  is 0.34 uA over the 0.7 uA that the plan set aside for it (arbor-hold architecture, Budgets).
- At fs_hot, where no limit applies, the total with the ff_100C_1v95 Liberty for the logic is
  2.076 uA, over 2 uA. With tt_100C_1v80 instead the logic takes 0.126 uA and the total is
  1.167 uA.
- VREF stood up to 7.9 mV from its settled level at the read bench's strobes at ff_hot (CC),
  against a budget of 5 mV, because the amplifiers' sampling switches inject charge as
  SAE rises.
- Active power at 100 MHz is 795 uW. The 500 uW limit applies at 50 MHz, where it is 438 uW.
- The crossing runs of doc/crossings.rst hold no calibration logic.
- Only the data column is drawn, so the macro's area is not known beyond the array.
- The model has no write timing, and its search finds the 1's trip four to seven codes lower than
  the transistors do (doc/failures/model-one-below-ladder.rst), so its calibration record is wider
  on that side than the macro.
