Charge-return devices pump a floating bitline above VDD
=======================================================

The two nfets added on the amplifier's inputs, with their channels on SAE, were sized against an
RBL driven through 1 kOhm. In the margin bench at tt the bitline floats once the precharge is off,
and the charge they returned as SAE rose lifted the RBL of a stored 0 to 2.09 V, 0.29 V above VDD.
At 1.98 V that would put more than the supply across the input gates. We took both devices out. The
systematic offset they removed is common to every amplifier, replica included, so calibration
takes it out with the rest.
