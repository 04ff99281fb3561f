.subckt write_assist WAL_EN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15 VDD VSS

* ENABLE
xinv WAL_EN VSS VSS VDD VDD WAL_ENB sky130_fd_sc_hd__inv_2 $ 16 NOR inputs and 30 um of wire

* ROW GATES
* WAL of a row is high only while its WWL is low and the assist pulse is on.
* The line carries only the currents of 17 long M4 devices, so a minimum NOR drives it.
xnor0 WWL0 WAL_ENB VSS VSS VDD VDD WAL0 sky130_fd_sc_hd__nor2_1
xnor1 WWL1 WAL_ENB VSS VSS VDD VDD WAL1 sky130_fd_sc_hd__nor2_1
xnor2 WWL2 WAL_ENB VSS VSS VDD VDD WAL2 sky130_fd_sc_hd__nor2_1
xnor3 WWL3 WAL_ENB VSS VSS VDD VDD WAL3 sky130_fd_sc_hd__nor2_1
xnor4 WWL4 WAL_ENB VSS VSS VDD VDD WAL4 sky130_fd_sc_hd__nor2_1
xnor5 WWL5 WAL_ENB VSS VSS VDD VDD WAL5 sky130_fd_sc_hd__nor2_1
xnor6 WWL6 WAL_ENB VSS VSS VDD VDD WAL6 sky130_fd_sc_hd__nor2_1
xnor7 WWL7 WAL_ENB VSS VSS VDD VDD WAL7 sky130_fd_sc_hd__nor2_1
xnor8 WWL8 WAL_ENB VSS VSS VDD VDD WAL8 sky130_fd_sc_hd__nor2_1
xnor9 WWL9 WAL_ENB VSS VSS VDD VDD WAL9 sky130_fd_sc_hd__nor2_1
xnor10 WWL10 WAL_ENB VSS VSS VDD VDD WAL10 sky130_fd_sc_hd__nor2_1
xnor11 WWL11 WAL_ENB VSS VSS VDD VDD WAL11 sky130_fd_sc_hd__nor2_1
xnor12 WWL12 WAL_ENB VSS VSS VDD VDD WAL12 sky130_fd_sc_hd__nor2_1
xnor13 WWL13 WAL_ENB VSS VSS VDD VDD WAL13 sky130_fd_sc_hd__nor2_1
xnor14 WWL14 WAL_ENB VSS VSS VDD VDD WAL14 sky130_fd_sc_hd__nor2_1
xnor15 WWL15 WAL_ENB VSS VSS VDD VDD WAL15 sky130_fd_sc_hd__nor2_1
.ends write_assist
