VREF pulled away from its initial condition by the ladder
=========================================================

The read benches start from initial conditions, with no operating point. An initial condition on
VREF at the level of its tap did not give a settled reference, because the string of 95 res_high_po
segments starts from 0 V and its own capacitance takes tens of nanoseconds to charge through 42
kOhm, and VREF follows it through the selector. In a throwaway run of the ladder, the selector at
code 8 and the VREF capacitor, VREF started at 1.350 V at tt and stood at 1.231 V after 5 ns, 1.318
V after 20 ns and 1.348 V after 50 ns, and settled at 1.3496 V by 100 ns. It came within 1 mV of its
settled level after 60 ns at ss_cold and at ff_hot. Initial conditions on the taps and the lower
nodes of the string as well made it worse (tap 8 at 1.60 V after 5 ns at tt), and we did not find
why. The read and margin benches therefore keep the initial condition on VREF and on the reference
side of every amplifier and hold their first read back to about 100 ns. The fs_hot deck of signoff
sim read, run again with one more measure, then put VREF within 0.2 mV of its tap 1 ns before the
first strobe.
