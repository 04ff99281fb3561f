Calibration logic over its standby budget
=========================================

The first routed cut of the calibration logic leaked 2,319 nW in the kit's ff_100C_1v95 Liberty
(make flow, then scripts/logic_leakage.tcl), 1.19 uA at the Liberty's 1.95 V, against the 0.7 uA set
aside for it (arbor-hold architecture, Budgets). With the macro's 0.93 uA that is 2.1 uA, over the 2
uA of the specification. It held 22 flip-flops, 6 latches and 189 cells in all. Timing repair had
added 17 buf_4, several of them on the code bits that the replica's amplifier output sets. That
output arrives 5 ns after the rising edge and then ran through the midpoint adder into the trial
code within half a cycle (0.15 ns of setup slack at the slow corner). Four set flip-flops for
non-zero reset values each brought a clock inverter, and the half and full adders of the kit leak 17
to 18 nW each.

We changed three things:

- The window and the midpoint are worked out in the cycle after the last read, from registers, so
  the amplifier's output only clears a bit of the trial code (setup slack 1.9 ns).
- Every register with a reset resets to 0, so each is a dfrtn_1 with no clock inverter.
- The flow maps sums to plain gates (no adder map) and places without timing-driven buffering.

The routed logic now leaks 2,019 nW (1.04 uA, the same two steps). The standby figure at ff_hot is
1.97 uA with the macro's own 0.93 uA, within the 2 uA limit but with only 34 nA to spare, and the
logic's share is still 0.34 uA over that budget. The registers and latches alone account for 920 nW,
so the next saving has to come from fewer of them.
