VREF short at the first read of the macro bench
===============================================

With VREF alone started at its tap, `signoff sim macro` at sf_cold read VREF 7.7 mV below its later level at the edge of the first read, against 0.9 mV at tt. The amplifiers now sample VREF onto a 2 by 2 um capacitor each while SAE is low, and from the initial conditions those 17 capacitors start at 0 V and draw their charge from VREF's capacitor, which the selector then restores slowly at cold. In a throwaway run of the ladder, selector, VREF capacitor and 17 amplifiers at sf_cold, VREF stood 7.3 mV short after 60 ns and within 1.0 mV once the sampling capacitors started at VREF's level. The macro bench now starts them there, and at VDD on the bitline side, and the same sf_cold run read VREF 0.9 mV above its later level at the first read.
