Inputs for the record scripts, written by hand. table_known.txt is a wrdata table with a time scale
and two vectors over three rows, and the other tables each break it once: a nan, a short row and
no header. figures_known.log prints standby_zeros_ua twice with the same value and fbvdd_zeros_v as
a meas line and as a print line; figures_twice.log prints two different values and
figures_garbled.log prints nan. The margin logs give tap t at 1.2 + 0.02 t V at both strobes, the
1's bitline at 1.1 V and the 0's at 1.7 V, so code t leaves 100 + 20 t mV for the 1 and 500 - 20 t
mV for the 0, and the weaker side changes at code 10. margin_reversed.log lists the taps from 31
down, and the others lose tap 7, the final code or a number. The shmoo logs hold a pass at 50 MHz
and a fail at 300 MHz, a pass flag of 2, a short row and no row. The draw logs hold three draws and
one refusal, with worst margins 1 (one side, draw 2) and 8 (zero side, draw 3) codes, in both
orders, and then a short row, a garbled number and no draw. deck_known.sp is a deck to copy with
extra lines, and deck_no_end.sp lacks its .end.
