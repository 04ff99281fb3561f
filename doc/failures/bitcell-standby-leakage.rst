Cell standby current far above its share
========================================

At ff_hot a stored 1 draws 0.72 uA through the off lvt pull-up M3 (2/0.35), and a stored 0 draws 52 nA from WBL through M1 (1/0.15), against about 2.5 nA a cell. The written 0 relies on M3 lifting FP while SN still sits at the 0.9 to 1.0 V that M1 leaves at -40 C, and every pull-up that does so leaks hundreds of nA at ff_hot. A regular pfet_01v8 or a long lvt M3 cuts the leakage to 1 pA to 2.4 nA, but then the written 0 stays at 0.74 to 0.86 V at ss_cold and sf_cold, and a longer M1 raises the level it leaves to 1.0 V. This is not fixed in the cell: it needs a lower written level (the WWL underdrive) or a change to the cell.

The cure is in the supply of the sensing inverter rather than in M3's size. M3's source moved to
the feedback supply FBVDD, which a pfet header holds at VDD while SLEEP is low and which rests
near 0.5 V below VDD while SLEEP is high, clamped by a small nfet diode from VDD. M3 of a stored 1
then sees its gate about 0.5 V above its source and leaks picoamperes. M1 became 1.4/0.18 in two
fingers, which passes about 3 nA into a stored 0 at ff_hot against 52 nA at 1/0.15, and still
keeps a 1 more than 5 sigma above M5's leakage at kit sf, 85 C. The standby bench at ff_hot, in the
clean-clone run of `.ci/run` on commit 83b5286, drew 0.81 uA with all zeros and 0.04 uA with all
ones.
