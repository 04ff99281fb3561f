Single-stage NAND row driver starved by the predecode
=====================================================

To cut the row decoder's device count we tried a NAND2 of our own as the whole row driver, fed by the kit's nor3_1 and nor2_1 predecode. Each predecode line then drives the stacked pull-downs of four rows, which must be twice the width of the old single pull-down. In a decoder bench with 17 cells on the row at tt, RWL fell only to 1.76 V within a 3 ns enable with 48 um nfets, and to 1.08 V with 32 um, against 48 mV with the kit's and2_1 and our inverter. Kit predecode cells strong enough to drive that load would have cost more devices than the NAND saves. The predecode is now kit nand3_1 and nand2_1 gates, and each row has a NOR select of its own with its pfet head shared by four rows, ahead of the old inverter.
