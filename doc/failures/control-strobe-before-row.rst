Read strobe ahead of the row at ss_cold
=======================================

With the strobe chain built from dlygate4sd3_1, SAE rose at ss_cold before the selected RWL had fallen, so the bitline had no time to discharge. In the kit's ss section the pfet_01v8_hvt at W=0.42 and L=0.5 inside dlygate4sd3_1 is about four times stronger than at tt, and the cell is as fast at ss_cold as at ff_hot while the row decoder is twice as slow. The strobe chain now uses clkdlybuf4s50_1, which slows down with the decoder, and the row is low for 0.5 to 0.9 ns before SAE at every corner.
