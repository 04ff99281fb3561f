Written 1 lost after the write-assist pulse
===========================================

With M4 and M5 at 0.42/4 the written 1 ended at 1.19 V at ss_cold and 1.48 V at tt, 10 ns after WWL fell. M4's gate (about 14 fF on SN) pulled SN down by up to 0.4 V as WAL fell, and M4 then discharged M5's equally large gate too slowly, so M5 was still on when WWL rose and took the unprotected node down. We shortened M4 and M5 to 0.42/2, after which FP settles within 0.95 ns of WAL falling and the written 1 ends at or above VDD at every corner.
