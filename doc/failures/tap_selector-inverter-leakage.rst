Select inverters leaked half a microampere
==========================================

With static selects the tap selector drew 477 nA from VDD at ff_hot. A pfet_01v8 at L=0.15 leaks about 52 nA per micron of width at 1.98 V and 85 C, against 2.7 pA at L=0.25, and five off pfets of 2 um each were in the select inverters. The inverter pfets are now 2/0.25, and the selector draws 0.26 nA.
