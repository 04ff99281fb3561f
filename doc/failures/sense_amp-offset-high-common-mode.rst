Offset sigma above 15 mV near the top of the common-mode range
==============================================================

From 16 seeds and two amplifiers a seed, the input-referred offset sigma is 7.8 mV at tt and 7.3 mV at ss_cold with the inputs at VDD-0.6 V, but 17.0 mV and 15.6 mV at VDD-0.1 V. Near VDD the input pair runs at a large overdrive and gives little gain before the latch takes over, and the kick on the 1 kOhm-driven RBL varies with the threshold of the RBL input device itself (without the compensating nfets the sigma there is 21 mV). Cross-coupled devices of 2/0.5 and 2/0.3 brought it to 11.7 mV but doubled the decision time at ss_cold. This is not fixed.
