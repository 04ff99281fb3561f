Output latch made the amplifier repeat its last decision
========================================================

With 0.84 um set pfets in the NAND latch, a slow ramp read the threshold up to 18 mV apart in the two directions at ff_hot. The set pfet on each OUT node turns on during regeneration, and its gate capacitance depends on whether its drain (Q or QB) is already high. The OUT inputs now sit at the foot of the nfet stacks and the set pfets are 0.42 um wide, which leaves at most 3 mV, the resolution of the ramp. The narrower set pfets cost about 150 ps of the Q fall at ss_cold.
