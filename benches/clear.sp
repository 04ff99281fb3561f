arbor-hold array clear, write assist and the whole array from the level a supply ramp leaves

.include ../spice/write_assist.spice

.param tlow=400n
.param tedge=200p

* CIRCUIT
* CLEAR_N comes from RST_N through a buf_2, as in the control. Every write row rests high and
* the assist pulse is off, as they are while RST_N is low.
xclear RST_N 0 0 VDD VDD CLEAR_N sky130_fd_sc_hd__buf_2
xwal WAL_EN CLEAR_N VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15 VDD 0 write_assist
vdd VDD 0 {vdd}
xfb SLEEP FBVDD VDD 0 feedback_supply

* ARRAY
* Sixteen rows of 17 cells, their write and read lines at their idle levels
xcell0_0 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_1 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_2 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_3 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_4 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_5 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_6 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_7 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_8 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_9 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_10 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_11 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_12 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_13 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_14 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_15 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
xcell0_16 VDD WAL0 VDD VDD VDD FBVDD VDD 0 bitcell
cwal0 WAL0 0 10f
xcell1_0 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_1 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_2 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_3 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_4 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_5 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_6 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_7 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_8 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_9 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_10 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_11 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_12 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_13 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_14 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_15 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
xcell1_16 VDD WAL1 VDD VDD VDD FBVDD VDD 0 bitcell
cwal1 WAL1 0 10f
xcell2_0 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_1 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_2 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_3 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_4 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_5 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_6 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_7 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_8 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_9 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_10 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_11 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_12 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_13 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_14 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_15 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
xcell2_16 VDD WAL2 VDD VDD VDD FBVDD VDD 0 bitcell
cwal2 WAL2 0 10f
xcell3_0 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_1 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_2 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_3 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_4 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_5 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_6 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_7 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_8 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_9 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_10 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_11 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_12 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_13 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_14 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_15 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
xcell3_16 VDD WAL3 VDD VDD VDD FBVDD VDD 0 bitcell
cwal3 WAL3 0 10f
xcell4_0 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_1 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_2 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_3 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_4 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_5 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_6 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_7 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_8 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_9 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_10 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_11 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_12 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_13 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_14 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_15 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
xcell4_16 VDD WAL4 VDD VDD VDD FBVDD VDD 0 bitcell
cwal4 WAL4 0 10f
xcell5_0 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_1 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_2 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_3 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_4 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_5 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_6 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_7 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_8 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_9 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_10 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_11 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_12 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_13 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_14 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_15 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
xcell5_16 VDD WAL5 VDD VDD VDD FBVDD VDD 0 bitcell
cwal5 WAL5 0 10f
xcell6_0 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_1 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_2 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_3 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_4 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_5 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_6 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_7 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_8 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_9 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_10 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_11 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_12 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_13 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_14 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_15 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
xcell6_16 VDD WAL6 VDD VDD VDD FBVDD VDD 0 bitcell
cwal6 WAL6 0 10f
xcell7_0 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_1 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_2 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_3 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_4 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_5 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_6 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_7 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_8 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_9 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_10 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_11 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_12 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_13 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_14 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_15 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
xcell7_16 VDD WAL7 VDD VDD VDD FBVDD VDD 0 bitcell
cwal7 WAL7 0 10f
xcell8_0 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_1 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_2 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_3 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_4 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_5 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_6 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_7 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_8 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_9 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_10 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_11 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_12 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_13 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_14 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_15 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
xcell8_16 VDD WAL8 VDD VDD VDD FBVDD VDD 0 bitcell
cwal8 WAL8 0 10f
xcell9_0 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_1 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_2 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_3 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_4 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_5 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_6 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_7 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_8 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_9 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_10 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_11 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_12 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_13 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_14 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_15 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
xcell9_16 VDD WAL9 VDD VDD VDD FBVDD VDD 0 bitcell
cwal9 WAL9 0 10f
xcell10_0 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_1 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_2 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_3 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_4 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_5 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_6 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_7 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_8 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_9 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_10 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_11 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_12 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_13 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_14 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_15 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
xcell10_16 VDD WAL10 VDD VDD VDD FBVDD VDD 0 bitcell
cwal10 WAL10 0 10f
xcell11_0 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_1 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_2 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_3 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_4 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_5 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_6 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_7 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_8 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_9 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_10 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_11 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_12 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_13 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_14 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_15 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
xcell11_16 VDD WAL11 VDD VDD VDD FBVDD VDD 0 bitcell
cwal11 WAL11 0 10f
xcell12_0 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_1 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_2 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_3 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_4 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_5 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_6 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_7 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_8 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_9 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_10 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_11 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_12 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_13 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_14 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_15 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
xcell12_16 VDD WAL12 VDD VDD VDD FBVDD VDD 0 bitcell
cwal12 WAL12 0 10f
xcell13_0 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_1 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_2 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_3 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_4 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_5 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_6 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_7 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_8 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_9 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_10 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_11 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_12 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_13 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_14 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_15 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
xcell13_16 VDD WAL13 VDD VDD VDD FBVDD VDD 0 bitcell
cwal13 WAL13 0 10f
xcell14_0 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_1 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_2 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_3 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_4 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_5 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_6 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_7 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_8 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_9 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_10 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_11 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_12 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_13 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_14 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_15 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
xcell14_16 VDD WAL14 VDD VDD VDD FBVDD VDD 0 bitcell
cwal14 WAL14 0 10f
xcell15_0 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_1 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_2 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_3 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_4 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_5 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_6 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_7 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_8 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_9 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_10 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_11 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_12 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_13 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_14 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_15 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
xcell15_16 VDD WAL15 VDD VDD VDD FBVDD VDD 0 bitcell
cwal15 WAL15 0 10f

* STIMULUS
vrst RST_S 0 pwl(0 {vdd} 10n {vdd} {10n+tedge} 0 {10n+tlow} 0 {10n+tlow+tedge} {vdd})
rrst RST_S RST_N 500
vsleep SLEEP_S 0 0
rsleep SLEEP_S SLEEP 500
vwal WAL_EN_S 0 0
rwal WAL_EN_S WAL_EN 500

* START
* Every storage node starts where a 100 ns supply ramp left it in the macro at sf_cold (0.92 V),
* three rows elsewhere between 0.5 and 1.2 V, and one row holds a clean 1. The operating point
* holds them there and settles FP and FBVDD around them, so the run starts with the sensing
* inverters conducting.
.ic v(xcell0_0.sn)=0.92 v(xcell0_1.sn)=0.92 v(xcell0_2.sn)=0.92 v(xcell0_3.sn)=0.92 v(xcell0_4.sn)=0.92 v(xcell0_5.sn)=0.92
.ic v(xcell0_6.sn)=0.92 v(xcell0_7.sn)=0.92 v(xcell0_8.sn)=0.92 v(xcell0_9.sn)=0.92 v(xcell0_10.sn)=0.92 v(xcell0_11.sn)=0.92
.ic v(xcell0_12.sn)=0.92 v(xcell0_13.sn)=0.92 v(xcell0_14.sn)=0.92 v(xcell0_15.sn)=0.92 v(xcell0_16.sn)=0.92 v(xcell1_0.sn)=0.92
.ic v(xcell1_1.sn)=0.92 v(xcell1_2.sn)=0.92 v(xcell1_3.sn)=0.92 v(xcell1_4.sn)=0.92 v(xcell1_5.sn)=0.92 v(xcell1_6.sn)=0.92
.ic v(xcell1_7.sn)=0.92 v(xcell1_8.sn)=0.92 v(xcell1_9.sn)=0.92 v(xcell1_10.sn)=0.92 v(xcell1_11.sn)=0.92 v(xcell1_12.sn)=0.92
.ic v(xcell1_13.sn)=0.92 v(xcell1_14.sn)=0.92 v(xcell1_15.sn)=0.92 v(xcell1_16.sn)=0.92 v(xcell2_0.sn)=0.92 v(xcell2_1.sn)=0.92
.ic v(xcell2_2.sn)=0.92 v(xcell2_3.sn)=0.92 v(xcell2_4.sn)=0.92 v(xcell2_5.sn)=0.92 v(xcell2_6.sn)=0.92 v(xcell2_7.sn)=0.92
.ic v(xcell2_8.sn)=0.92 v(xcell2_9.sn)=0.92 v(xcell2_10.sn)=0.92 v(xcell2_11.sn)=0.92 v(xcell2_12.sn)=0.92 v(xcell2_13.sn)=0.92
.ic v(xcell2_14.sn)=0.92 v(xcell2_15.sn)=0.92 v(xcell2_16.sn)=0.92 v(xcell3_0.sn)=0.92 v(xcell3_1.sn)=0.92 v(xcell3_2.sn)=0.92
.ic v(xcell3_3.sn)=0.92 v(xcell3_4.sn)=0.92 v(xcell3_5.sn)=0.92 v(xcell3_6.sn)=0.92 v(xcell3_7.sn)=0.92 v(xcell3_8.sn)=0.92
.ic v(xcell3_9.sn)=0.92 v(xcell3_10.sn)=0.92 v(xcell3_11.sn)=0.92 v(xcell3_12.sn)=0.92 v(xcell3_13.sn)=0.92 v(xcell3_14.sn)=0.92
.ic v(xcell3_15.sn)=0.92 v(xcell3_16.sn)=0.92 v(xcell4_0.sn)=0.92 v(xcell4_1.sn)=0.92 v(xcell4_2.sn)=0.92 v(xcell4_3.sn)=0.92
.ic v(xcell4_4.sn)=0.92 v(xcell4_5.sn)=0.92 v(xcell4_6.sn)=0.92 v(xcell4_7.sn)=0.92 v(xcell4_8.sn)=0.92 v(xcell4_9.sn)=0.92
.ic v(xcell4_10.sn)=0.92 v(xcell4_11.sn)=0.92 v(xcell4_12.sn)=0.92 v(xcell4_13.sn)=0.92 v(xcell4_14.sn)=0.92 v(xcell4_15.sn)=0.92
.ic v(xcell4_16.sn)=0.92 v(xcell5_0.sn)=0.92 v(xcell5_1.sn)=0.92 v(xcell5_2.sn)=0.92 v(xcell5_3.sn)=0.92 v(xcell5_4.sn)=0.92
.ic v(xcell5_5.sn)=0.92 v(xcell5_6.sn)=0.92 v(xcell5_7.sn)=0.92 v(xcell5_8.sn)=0.92 v(xcell5_9.sn)=0.92 v(xcell5_10.sn)=0.92
.ic v(xcell5_11.sn)=0.92 v(xcell5_12.sn)=0.92 v(xcell5_13.sn)=0.92 v(xcell5_14.sn)=0.92 v(xcell5_15.sn)=0.92 v(xcell5_16.sn)=0.92
.ic v(xcell6_0.sn)=0.92 v(xcell6_1.sn)=0.92 v(xcell6_2.sn)=0.92 v(xcell6_3.sn)=0.92 v(xcell6_4.sn)=0.92 v(xcell6_5.sn)=0.92
.ic v(xcell6_6.sn)=0.92 v(xcell6_7.sn)=0.92 v(xcell6_8.sn)=0.92 v(xcell6_9.sn)=0.92 v(xcell6_10.sn)=0.92 v(xcell6_11.sn)=0.92
.ic v(xcell6_12.sn)=0.92 v(xcell6_13.sn)=0.92 v(xcell6_14.sn)=0.92 v(xcell6_15.sn)=0.92 v(xcell6_16.sn)=0.92 v(xcell7_0.sn)=0.92
.ic v(xcell7_1.sn)=0.92 v(xcell7_2.sn)=0.92 v(xcell7_3.sn)=0.92 v(xcell7_4.sn)=0.92 v(xcell7_5.sn)=0.92 v(xcell7_6.sn)=0.92
.ic v(xcell7_7.sn)=0.92 v(xcell7_8.sn)=0.92 v(xcell7_9.sn)=0.92 v(xcell7_10.sn)=0.92 v(xcell7_11.sn)=0.92 v(xcell7_12.sn)=0.92
.ic v(xcell7_13.sn)=0.92 v(xcell7_14.sn)=0.92 v(xcell7_15.sn)=0.92 v(xcell7_16.sn)=0.92 v(xcell8_0.sn)=0.92 v(xcell8_1.sn)=0.92
.ic v(xcell8_2.sn)=0.92 v(xcell8_3.sn)=0.92 v(xcell8_4.sn)=0.92 v(xcell8_5.sn)=0.92 v(xcell8_6.sn)=0.92 v(xcell8_7.sn)=0.92
.ic v(xcell8_8.sn)=0.92 v(xcell8_9.sn)=0.92 v(xcell8_10.sn)=0.92 v(xcell8_11.sn)=0.92 v(xcell8_12.sn)=0.92 v(xcell8_13.sn)=0.92
.ic v(xcell8_14.sn)=0.92 v(xcell8_15.sn)=0.92 v(xcell8_16.sn)=0.92 v(xcell9_0.sn)=0.92 v(xcell9_1.sn)=0.92 v(xcell9_2.sn)=0.92
.ic v(xcell9_3.sn)=0.92 v(xcell9_4.sn)=0.92 v(xcell9_5.sn)=0.92 v(xcell9_6.sn)=0.92 v(xcell9_7.sn)=0.92 v(xcell9_8.sn)=0.92
.ic v(xcell9_9.sn)=0.92 v(xcell9_10.sn)=0.92 v(xcell9_11.sn)=0.92 v(xcell9_12.sn)=0.92 v(xcell9_13.sn)=0.92 v(xcell9_14.sn)=0.92
.ic v(xcell9_15.sn)=0.92 v(xcell9_16.sn)=0.92 v(xcell10_0.sn)=0.92 v(xcell10_1.sn)=0.92 v(xcell10_2.sn)=0.92 v(xcell10_3.sn)=0.92
.ic v(xcell10_4.sn)=0.92 v(xcell10_5.sn)=0.92 v(xcell10_6.sn)=0.92 v(xcell10_7.sn)=0.92 v(xcell10_8.sn)=0.92 v(xcell10_9.sn)=0.92
.ic v(xcell10_10.sn)=0.92 v(xcell10_11.sn)=0.92 v(xcell10_12.sn)=0.92 v(xcell10_13.sn)=0.92 v(xcell10_14.sn)=0.92 v(xcell10_15.sn)=0.92
.ic v(xcell10_16.sn)=0.92 v(xcell11_0.sn)=0.92 v(xcell11_1.sn)=0.92 v(xcell11_2.sn)=0.92 v(xcell11_3.sn)=0.92 v(xcell11_4.sn)=0.92
.ic v(xcell11_5.sn)=0.92 v(xcell11_6.sn)=0.92 v(xcell11_7.sn)=0.92 v(xcell11_8.sn)=0.92 v(xcell11_9.sn)=0.92 v(xcell11_10.sn)=0.92
.ic v(xcell11_11.sn)=0.92 v(xcell11_12.sn)=0.92 v(xcell11_13.sn)=0.92 v(xcell11_14.sn)=0.92 v(xcell11_15.sn)=0.92 v(xcell11_16.sn)=0.92
.ic v(xcell12_0.sn)=0.5 v(xcell12_1.sn)=0.5 v(xcell12_2.sn)=0.5 v(xcell12_3.sn)=0.5 v(xcell12_4.sn)=0.5 v(xcell12_5.sn)=0.5
.ic v(xcell12_6.sn)=0.5 v(xcell12_7.sn)=0.5 v(xcell12_8.sn)=0.5 v(xcell12_9.sn)=0.5 v(xcell12_10.sn)=0.5 v(xcell12_11.sn)=0.5
.ic v(xcell12_12.sn)=0.5 v(xcell12_13.sn)=0.5 v(xcell12_14.sn)=0.5 v(xcell12_15.sn)=0.5 v(xcell12_16.sn)=0.5 v(xcell13_0.sn)=1.1
.ic v(xcell13_1.sn)=1.1 v(xcell13_2.sn)=1.1 v(xcell13_3.sn)=1.1 v(xcell13_4.sn)=1.1 v(xcell13_5.sn)=1.1 v(xcell13_6.sn)=1.1
.ic v(xcell13_7.sn)=1.1 v(xcell13_8.sn)=1.1 v(xcell13_9.sn)=1.1 v(xcell13_10.sn)=1.1 v(xcell13_11.sn)=1.1 v(xcell13_12.sn)=1.1
.ic v(xcell13_13.sn)=1.1 v(xcell13_14.sn)=1.1 v(xcell13_15.sn)=1.1 v(xcell13_16.sn)=1.1 v(xcell14_0.sn)=1.2 v(xcell14_1.sn)=1.2
.ic v(xcell14_2.sn)=1.2 v(xcell14_3.sn)=1.2 v(xcell14_4.sn)=1.2 v(xcell14_5.sn)=1.2 v(xcell14_6.sn)=1.2 v(xcell14_7.sn)=1.2
.ic v(xcell14_8.sn)=1.2 v(xcell14_9.sn)=1.2 v(xcell14_10.sn)=1.2 v(xcell14_11.sn)=1.2 v(xcell14_12.sn)=1.2 v(xcell14_13.sn)=1.2
.ic v(xcell14_14.sn)=1.2 v(xcell14_15.sn)=1.2 v(xcell14_16.sn)=1.2 v(xcell15_0.sn)={vdd} v(xcell15_1.sn)={vdd} v(xcell15_2.sn)={vdd}
.ic v(xcell15_3.sn)={vdd} v(xcell15_4.sn)={vdd} v(xcell15_5.sn)={vdd} v(xcell15_6.sn)={vdd} v(xcell15_7.sn)={vdd} v(xcell15_8.sn)={vdd}
.ic v(xcell15_9.sn)={vdd} v(xcell15_10.sn)={vdd} v(xcell15_11.sn)={vdd} v(xcell15_12.sn)={vdd} v(xcell15_13.sn)={vdd} v(xcell15_14.sn)={vdd}
.ic v(xcell15_15.sn)={vdd} v(xcell15_16.sn)={vdd}

.tran 0.1n {tlow+110n}
.save v(rst_n) v(vdd) v(wal0) v(xcell0_0.sn) v(xcell12_0.sn) v(xcell13_0.sn) v(xcell14_0.sn) v(xcell15_0.sn) v(xcell0_16.sn)

.control
run
.endc
.include measures/clear.inc

.end
