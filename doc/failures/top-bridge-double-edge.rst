Logic counted each clock edge twice
===================================

In the first cut of the top the logic's input bridges had a band between their 0 and 1 levels.
While CLK crossed that band the bridge passed an unknown to Icarus, which took the step from 1 to
the unknown and from the unknown to 0 as two falling edges, so the wake-up count and the search
ran twice as fast as the clock. The bridges now switch at exactly half the supply with no band.
