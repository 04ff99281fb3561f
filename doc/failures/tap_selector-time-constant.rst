VREF time constant above 10 ns at ss_cold
=========================================

The small-signal time constant from code 0 to VREF is 12.7 ns at ss_cold and 11.6 ns at tt, against a budget of 10 ns. The ladder alone presents 9.2 kOhm at TAP0, which already gives 4.9 ns on the 0.52 pF MIM capacitor, and the lvt pass pfets (L=0.35) see only 1.08 V of gate drive at the lowest tap. Widening them lowers the tree resistance but adds channel capacitance on the same path, and every width from 5 to 10 um per level gave 12.6 to 13.0 ns. This is not fixed in the selector. A 13 by 13 um MIM capacitor (about 0.35 pF) gives 9.6 ns at ss_cold, while raising the ladder current to its 50 uA limit would gain only about 0.3 ns.
