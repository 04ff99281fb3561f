Bitline kickback slows the 20 mV decision at ss_cold
====================================================

With RBL driven through 1 kOhm onto 30 fF and VREF behind 10 kOhm and 0.5 pF, the gate charge that the input pair draws as the tail turns on dips RBL during the integration, and nothing comparable happens on VREF. With 2/0.5 inputs the amplifier needed RBL 21 to 36 mV above VREF before it read a 0 (tt, nominal models), so a 20 mV input was read wrongly. Inputs of 1/0.3 cut this to 8 to 15 mV, but the offset sigma rose to 21 mV. We added an nfet on each input with its channel on SAE, which gives back most of the input charge as SAE rises. The net charge drawn from VREF in a decision fell from 4.6 fC to 1.3 to 1.9 fC, and the nominal offset is now -14 to +17 mV over the corners and the common-mode range. The 20 mV case is read correctly everywhere, but at ss_cold Q falls 0.99 to 1.12 ns after SAE, so this is not fully fixed.
