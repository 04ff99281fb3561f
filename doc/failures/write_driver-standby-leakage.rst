Write driver standby current from short pfets
=============================================

The first write driver drew 82 to 119 nA at ff_hot with WEN low, because the data inverter and the buffer before the output stage left a pfet at L=0.15 off across the full supply. We lengthened those two pfets to 0.25 um, which brought standby to 0.13 nA while WBL still reaches 50 mV of VSS within 0.33 ns of WEN at ss_cold.
