.subckt row_decoder A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* ADDRESS COMPLEMENTS
xaddr_bar0 A0 VSS VSS VDD VDD A0_bar sky130_fd_sc_hd__inv_1
xaddr_bar1 A1 VSS VSS VDD VDD A1_bar sky130_fd_sc_hd__inv_1
xaddr_bar2 A2 VSS VSS VDD VDD A2_bar sky130_fd_sc_hd__inv_1
xaddr_bar3 A3 VSS VSS VDD VDD A3_bar sky130_fd_sc_hd__inv_1
xenable_bar EN VSS VSS VDD VDD enable_bar sky130_fd_sc_hd__inv_1

* LOW PREDECODE WITH ENABLE
* enable_bar sits on C, the input next to the output in the pfet stack, so EN takes the fast edge
xlow0 A0 A1 enable_bar VSS VSS VDD VDD low0 sky130_fd_sc_hd__nor3_1
xlow1 A0_bar A1 enable_bar VSS VSS VDD VDD low1 sky130_fd_sc_hd__nor3_1
xlow2 A0 A1_bar enable_bar VSS VSS VDD VDD low2 sky130_fd_sc_hd__nor3_1
xlow3 A0_bar A1_bar enable_bar VSS VSS VDD VDD low3 sky130_fd_sc_hd__nor3_1

* HIGH PREDECODE
xhigh0 A2 A3 VSS VSS VDD VDD high0 sky130_fd_sc_hd__nor2_1
xhigh1 A2_bar A3 VSS VSS VDD VDD high1 sky130_fd_sc_hd__nor2_1
xhigh2 A2 A3_bar VSS VSS VDD VDD high2 sky130_fd_sc_hd__nor2_1
xhigh3 A2_bar A3_bar VSS VSS VDD VDD high3 sky130_fd_sc_hd__nor2_1

* ROW SELECT AND DRIVERS
* low predecode on A, the input next to the output in the nfet stack
xselect0 low0 high0 VSS VSS VDD VDD select0 sky130_fd_sc_hd__and2_1
xdriver0 select0 WL0 VDD VSS wordline_driver
xselect1 low1 high0 VSS VSS VDD VDD select1 sky130_fd_sc_hd__and2_1
xdriver1 select1 WL1 VDD VSS wordline_driver
xselect2 low2 high0 VSS VSS VDD VDD select2 sky130_fd_sc_hd__and2_1
xdriver2 select2 WL2 VDD VSS wordline_driver
xselect3 low3 high0 VSS VSS VDD VDD select3 sky130_fd_sc_hd__and2_1
xdriver3 select3 WL3 VDD VSS wordline_driver
xselect4 low0 high1 VSS VSS VDD VDD select4 sky130_fd_sc_hd__and2_1
xdriver4 select4 WL4 VDD VSS wordline_driver
xselect5 low1 high1 VSS VSS VDD VDD select5 sky130_fd_sc_hd__and2_1
xdriver5 select5 WL5 VDD VSS wordline_driver
xselect6 low2 high1 VSS VSS VDD VDD select6 sky130_fd_sc_hd__and2_1
xdriver6 select6 WL6 VDD VSS wordline_driver
xselect7 low3 high1 VSS VSS VDD VDD select7 sky130_fd_sc_hd__and2_1
xdriver7 select7 WL7 VDD VSS wordline_driver
xselect8 low0 high2 VSS VSS VDD VDD select8 sky130_fd_sc_hd__and2_1
xdriver8 select8 WL8 VDD VSS wordline_driver
xselect9 low1 high2 VSS VSS VDD VDD select9 sky130_fd_sc_hd__and2_1
xdriver9 select9 WL9 VDD VSS wordline_driver
xselect10 low2 high2 VSS VSS VDD VDD select10 sky130_fd_sc_hd__and2_1
xdriver10 select10 WL10 VDD VSS wordline_driver
xselect11 low3 high2 VSS VSS VDD VDD select11 sky130_fd_sc_hd__and2_1
xdriver11 select11 WL11 VDD VSS wordline_driver
xselect12 low0 high3 VSS VSS VDD VDD select12 sky130_fd_sc_hd__and2_1
xdriver12 select12 WL12 VDD VSS wordline_driver
xselect13 low1 high3 VSS VSS VDD VDD select13 sky130_fd_sc_hd__and2_1
xdriver13 select13 WL13 VDD VSS wordline_driver
xselect14 low2 high3 VSS VSS VDD VDD select14 sky130_fd_sc_hd__and2_1
xdriver14 select14 WL14 VDD VSS wordline_driver
xselect15 low3 high3 VSS VSS VDD VDD select15 sky130_fd_sc_hd__and2_1
xdriver15 select15 WL15 VDD VSS wordline_driver
.ends
