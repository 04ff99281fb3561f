Zeros read as ones at sf_cold with the bypass code 12
=====================================================

The first whole sign-off run read 464 of 512 bits right at sf_cold: in six of 32 reads every
stored 0 came out as 1. The margin bench at sf_cold put the 0 trip at code 16 and the 1 trip below
the ladder, so code 12 on REF sat four steps under the 0 trip. The floating bitline of a 0 dips
about 145 mV as the amplifier fires, much more than the decoupled VREF, and with 17 amplifiers on
VREF some reads fell past the trip. We moved the code on REF to 8, three quarters of VDD, which
lies inside the window at every corner that the margin bench has run. The kickback asymmetry
itself stays in the amplifier, and calibration takes it out.
