.subckt write_assist WAL_EN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15 VDD VSS

* ENABLE
xinv WAL_EN VSS VSS VDD VDD WAL_ENB sky130_fd_sc_hd__inv_2 $ 16 OR inputs and 30 um of wire

* ROW GATES
* WAL of a row is high only while its WWL is low and the assist pulse is on. The line charges
* FP of every cell in the row that holds 1 through its M4, about 140 fF in all, which a NOR's
* series pfets at sf_cold could not do within the pulse. The kit's inverter keeps its hvt pfets,
* which leak little while WAL rests low.
xgate0 WWL0 WAL_ENB VSS VSS VDD VDD WAL_N0 sky130_fd_sc_hd__or2_1
xdriver0 WAL_N0 VSS VSS VDD VDD WAL0 sky130_fd_sc_hd__inv_4
xgate1 WWL1 WAL_ENB VSS VSS VDD VDD WAL_N1 sky130_fd_sc_hd__or2_1
xdriver1 WAL_N1 VSS VSS VDD VDD WAL1 sky130_fd_sc_hd__inv_4
xgate2 WWL2 WAL_ENB VSS VSS VDD VDD WAL_N2 sky130_fd_sc_hd__or2_1
xdriver2 WAL_N2 VSS VSS VDD VDD WAL2 sky130_fd_sc_hd__inv_4
xgate3 WWL3 WAL_ENB VSS VSS VDD VDD WAL_N3 sky130_fd_sc_hd__or2_1
xdriver3 WAL_N3 VSS VSS VDD VDD WAL3 sky130_fd_sc_hd__inv_4
xgate4 WWL4 WAL_ENB VSS VSS VDD VDD WAL_N4 sky130_fd_sc_hd__or2_1
xdriver4 WAL_N4 VSS VSS VDD VDD WAL4 sky130_fd_sc_hd__inv_4
xgate5 WWL5 WAL_ENB VSS VSS VDD VDD WAL_N5 sky130_fd_sc_hd__or2_1
xdriver5 WAL_N5 VSS VSS VDD VDD WAL5 sky130_fd_sc_hd__inv_4
xgate6 WWL6 WAL_ENB VSS VSS VDD VDD WAL_N6 sky130_fd_sc_hd__or2_1
xdriver6 WAL_N6 VSS VSS VDD VDD WAL6 sky130_fd_sc_hd__inv_4
xgate7 WWL7 WAL_ENB VSS VSS VDD VDD WAL_N7 sky130_fd_sc_hd__or2_1
xdriver7 WAL_N7 VSS VSS VDD VDD WAL7 sky130_fd_sc_hd__inv_4
xgate8 WWL8 WAL_ENB VSS VSS VDD VDD WAL_N8 sky130_fd_sc_hd__or2_1
xdriver8 WAL_N8 VSS VSS VDD VDD WAL8 sky130_fd_sc_hd__inv_4
xgate9 WWL9 WAL_ENB VSS VSS VDD VDD WAL_N9 sky130_fd_sc_hd__or2_1
xdriver9 WAL_N9 VSS VSS VDD VDD WAL9 sky130_fd_sc_hd__inv_4
xgate10 WWL10 WAL_ENB VSS VSS VDD VDD WAL_N10 sky130_fd_sc_hd__or2_1
xdriver10 WAL_N10 VSS VSS VDD VDD WAL10 sky130_fd_sc_hd__inv_4
xgate11 WWL11 WAL_ENB VSS VSS VDD VDD WAL_N11 sky130_fd_sc_hd__or2_1
xdriver11 WAL_N11 VSS VSS VDD VDD WAL11 sky130_fd_sc_hd__inv_4
xgate12 WWL12 WAL_ENB VSS VSS VDD VDD WAL_N12 sky130_fd_sc_hd__or2_1
xdriver12 WAL_N12 VSS VSS VDD VDD WAL12 sky130_fd_sc_hd__inv_4
xgate13 WWL13 WAL_ENB VSS VSS VDD VDD WAL_N13 sky130_fd_sc_hd__or2_1
xdriver13 WAL_N13 VSS VSS VDD VDD WAL13 sky130_fd_sc_hd__inv_4
xgate14 WWL14 WAL_ENB VSS VSS VDD VDD WAL_N14 sky130_fd_sc_hd__or2_1
xdriver14 WAL_N14 VSS VSS VDD VDD WAL14 sky130_fd_sc_hd__inv_4
xgate15 WWL15 WAL_ENB VSS VSS VDD VDD WAL_N15 sky130_fd_sc_hd__or2_1
xdriver15 WAL_N15 VSS VSS VDD VDD WAL15 sky130_fd_sc_hd__inv_4
.ends write_assist
