Long M5 too slow for the written 0 at cold
==========================================

With M5 lengthened to 0.42/8 for the keeper margin, its gate became nearly all of FP's load, and
the lvt M3 has only about 0.6 V of drive while M1 holds the storage node near 1.0 V at -40 C. In
signoff sim write at ss_cold the written 0 stayed at 0.988 V (FP stalled at 0.62 V), and at tt
the written 1 dropped 0.26 V because FP took 2.3 ns to fall after WAL, past the 1 ns gap. A
single-cell check with ideal word and assist lines put FP's rise at 6.9 ns (ss_cold) and 9.0 ns
(sf_cold) against 0.8 ns at tt. M5 at 0.42/3 brought the rise to 2.0 and 2.7 ns but left the
keeper only 4.4 sigma above the leakage at sf, 85 C and 1.98 V in a 48-cell throwaway run, so M5
is now 0.42/4 (5.3 and 5.9 sigma, signoff sim keeper with two seeds). M3 went to 4/0.35 in two
fingers and M4 to 0.42/1, which keeps the trip point where it was (1.0 V at ss_cold, 1.6 V at
fs_hot) and brings FP's rise to 2.7 ns at ss_cold and 3.7 ns at sf_cold and its fall to 0.9 and
0.6 ns (signoff sim write). The assist pulse is timed by a replica, as described in the control
note on the assist pulse.
