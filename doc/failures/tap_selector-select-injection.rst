Select edges pushed the ladder taps around
==========================================

A one-step code change at ss_cold moved TAP0 by +85 mV and then -57 mV, and VREF took about 30 ns to come within half a step. The external select drove half of the first-level gates through a slow edge while the internal inverter drove the other half late, so the charge of the turning-on and turning-off pfets no longer cancelled on the ladder. Both polarities of every select are now made by two internal inverters of equal size, and the first levels use 6 um pfets instead of 8 um. A one-step change now settles within half a step in 5 to 8 ns.
