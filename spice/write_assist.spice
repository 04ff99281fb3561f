.subckt write_assist WAL_EN CLEAR_N WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15 VDD VSS

* ENABLE
* CLEAR_N low holds WAL_ENB low. A nor2b_4 alone did the same, but its series pull-up let WAL
* fall 0.9 ns later and halved the gap to WWL rising at sf_cold.
xenable WAL_EN CLEAR_N VSS VSS VDD VDD enable_or_clear sky130_fd_sc_hd__nand2b_1
xinv enable_or_clear VSS VSS VDD VDD WAL_ENB sky130_fd_sc_hd__inv_4 $ 16 rows of 11 um of gate and 30 um of wire

* ARRAY CLEAR
* While CLEAR_N is low every WAL row is raised with its WWL high. In a cell left at a mid level
* by the supply ramp, M3 and M4 then both lift FP, and M5 pulls SN to 0. The rows' hold nfets
* return through one switch, which opens during the clear. The pull-downs that end the assist
* pulse go straight to VSS.
XMhold hold_return CLEAR_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only coupling flows through it in a write

* ROW GATES
* WAL of a row is the NOR of its WWL and WAL_ENB, so outside a clear it is high only while WWL is
* low and the assist pulse is on. WWL sits on the pfet next to the output because it arrives
* last. The hvt pfets of the series pair leak about 10 pA a row at ff_hot while WAL rests low.
XMP0a enable0 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ lifts the FP nodes of 17 cells through M4 within 1 ns at sf_cold
XMP0b WAL0 WWL0 enable0 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ as its partner in the stack
XMN0a WAL0 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ sinks 17 FP nodes through M4 as WAL falls
XMN0b WAL0 WWL0 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an unselected row low
XMC0 WAL0 CLEAR_N enable0 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ raises the row within 2 ns at ss_cold and sf_cold during the clear

XMP1a enable1 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMP1b WAL1 WWL1 enable1 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMN1a WAL1 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down, as in row 0
XMN1b WAL1 WWL1 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row hold, as in row 0
XMC1 WAL1 CLEAR_N enable1 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pull-up, as in row 0

XMP2a enable2 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMP2b WAL2 WWL2 enable2 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMN2a WAL2 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down, as in row 0
XMN2b WAL2 WWL2 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row hold, as in row 0
XMC2 WAL2 CLEAR_N enable2 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pull-up, as in row 0

XMP3a enable3 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMP3b WAL3 WWL3 enable3 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMN3a WAL3 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down, as in row 0
XMN3b WAL3 WWL3 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row hold, as in row 0
XMC3 WAL3 CLEAR_N enable3 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pull-up, as in row 0

XMP4a enable4 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMP4b WAL4 WWL4 enable4 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMN4a WAL4 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down, as in row 0
XMN4b WAL4 WWL4 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row hold, as in row 0
XMC4 WAL4 CLEAR_N enable4 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pull-up, as in row 0

XMP5a enable5 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMP5b WAL5 WWL5 enable5 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMN5a WAL5 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down, as in row 0
XMN5b WAL5 WWL5 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row hold, as in row 0
XMC5 WAL5 CLEAR_N enable5 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pull-up, as in row 0

XMP6a enable6 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMP6b WAL6 WWL6 enable6 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMN6a WAL6 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down, as in row 0
XMN6b WAL6 WWL6 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row hold, as in row 0
XMC6 WAL6 CLEAR_N enable6 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pull-up, as in row 0

XMP7a enable7 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMP7b WAL7 WWL7 enable7 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMN7a WAL7 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down, as in row 0
XMN7b WAL7 WWL7 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row hold, as in row 0
XMC7 WAL7 CLEAR_N enable7 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pull-up, as in row 0

XMP8a enable8 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMP8b WAL8 WWL8 enable8 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMN8a WAL8 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down, as in row 0
XMN8b WAL8 WWL8 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row hold, as in row 0
XMC8 WAL8 CLEAR_N enable8 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pull-up, as in row 0

XMP9a enable9 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMP9b WAL9 WWL9 enable9 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMN9a WAL9 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down, as in row 0
XMN9b WAL9 WWL9 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row hold, as in row 0
XMC9 WAL9 CLEAR_N enable9 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pull-up, as in row 0

XMP10a enable10 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMP10b WAL10 WWL10 enable10 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMN10a WAL10 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down, as in row 0
XMN10b WAL10 WWL10 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row hold, as in row 0
XMC10 WAL10 CLEAR_N enable10 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pull-up, as in row 0

XMP11a enable11 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMP11b WAL11 WWL11 enable11 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMN11a WAL11 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down, as in row 0
XMN11b WAL11 WWL11 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row hold, as in row 0
XMC11 WAL11 CLEAR_N enable11 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pull-up, as in row 0

XMP12a enable12 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMP12b WAL12 WWL12 enable12 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMN12a WAL12 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down, as in row 0
XMN12b WAL12 WWL12 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row hold, as in row 0
XMC12 WAL12 CLEAR_N enable12 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pull-up, as in row 0

XMP13a enable13 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMP13b WAL13 WWL13 enable13 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMN13a WAL13 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down, as in row 0
XMN13b WAL13 WWL13 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row hold, as in row 0
XMC13 WAL13 CLEAR_N enable13 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pull-up, as in row 0

XMP14a enable14 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMP14b WAL14 WWL14 enable14 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMN14a WAL14 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down, as in row 0
XMN14b WAL14 WWL14 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row hold, as in row 0
XMC14 WAL14 CLEAR_N enable14 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pull-up, as in row 0

XMP15a enable15 WAL_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMP15b WAL15 WWL15 enable15 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ series pull-up, as in row 0
XMN15a WAL15 WAL_ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down, as in row 0
XMN15b WAL15 WWL15 hold_return VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row hold, as in row 0
XMC15 WAL15 CLEAR_N enable15 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pull-up, as in row 0
.ends write_assist
