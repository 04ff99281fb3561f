First read after the all-zeros sleep never started
==================================================

In the clean-clone run of commit 835f74f (standby bench, ff_hot) the first read on the first
edge allowed after SLEEP fell left DOUT at its start-up value, and 112 of 128 bits came back. The
amplifier made no decision at all. RE had been high for 10 ns and read_reset_n was high, yet
read_active stayed low, so PRE_N, RWL0 and SAE never moved. Inside the read register (a kit
dfrtp_1) the master node held the 1 while CLK was low and flipped back as CLK rose. The next edge
read the word right.

Cause
-----

The circuit is not at fault. Through the 200 us sleep ngspice takes steps of up to 0.5 us. When
the clock restarts, its default reltol of 1e-3 lets it step across a rising edge faster than the
flop's internal race resolves, and the master latch loses its 1. Which edge is lost depends on
the step sequence, so it moves with the corner and with small changes to the netlist.

We reproduced it with the control alone in the control_wake testbench. It runs the standby
bench's sequence (16 writes of zeros, 200 us of SLEEP with the clock stopped, reads on the four
edges from the first one allowed after SLEEP falls) with gmin at 1e-15 and the same step limit,
and counts the reads whose PRE_N and SAE pulse. Every run below is one ``signoff sim`` of that
testbench on the control with its reset and calibration gates. The default rows ran with the
reltol line removed, and the step-limit row with it removed and a 1 ns limit on the transient.

======== ================ =============== =========
Corner   Accuracy         Reads started   Run time
======== ================ =============== =========
ff_hot   default          3 of 4          45 s
tt       default          2 of 4          37 s
ss_cold  default          4 of 4          48 s
sf_cold  default          4 of 4          62 s
fs_hot   default          2 of 4          26 s
ff_hot   reltol=3e-4      4 of 4          68 s
tt       reltol=3e-4      4 of 4          64 s
ss_cold  reltol=3e-4      4 of 4          65 s
sf_cold  reltol=3e-4      4 of 4          68 s
fs_hot   reltol=3e-4      4 of 4          76 s
ff_hot   1 ns step limit  4 of 4          800 s
======== ================ =============== =========

Fix
---

A testbench that crosses a long quiet interval sets ``.option reltol=3e-4``. On the whole standby
deck at ff_hot this setting read 128 of 128 bits with an unchanged standby current, in about 1.5
times the run time, while reltol=1e-4 and trtol=1 stopped the macro on "timestep too small" at
its start from initial conditions (Design review of the plan, finding 25). A 1 ns step limit also
resolved every edge in control_wake, but it takes the sleep in 1 ns steps and ran twelve times
longer. The control_wake row holds every read after the sleep at every corner with reltol=3e-4.
