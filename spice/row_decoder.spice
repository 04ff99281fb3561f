.subckt row_decoder A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* ADDRESS COMPLEMENTS
xaddr_bar0 A0 VSS VSS VDD VDD A0_bar sky130_fd_sc_hd__inv_1
xaddr_bar1 A1 VSS VSS VDD VDD A1_bar sky130_fd_sc_hd__inv_1
xaddr_bar2 A2 VSS VSS VDD VDD A2_bar sky130_fd_sc_hd__inv_1
xaddr_bar3 A3 VSS VSS VDD VDD A3_bar sky130_fd_sc_hd__inv_1

* LOW PREDECODE WITH ENABLE
* EN sits on A, the input next to the output in the nfet stack, so it takes the fast edge
xlow0 EN A0_bar A1_bar VSS VSS VDD VDD low0_n sky130_fd_sc_hd__nand3_1
xlow1 EN A0 A1_bar VSS VSS VDD VDD low1_n sky130_fd_sc_hd__nand3_1
xlow2 EN A0_bar A1 VSS VSS VDD VDD low2_n sky130_fd_sc_hd__nand3_1
xlow3 EN A0 A1 VSS VSS VDD VDD low3_n sky130_fd_sc_hd__nand3_1

* HIGH PREDECODE
xhigh0 A2_bar A3_bar VSS VSS VDD VDD high0_n sky130_fd_sc_hd__nand2_1
xhigh1 A2 A3_bar VSS VSS VDD VDD high1_n sky130_fd_sc_hd__nand2_1
xhigh2 A2_bar A3 VSS VSS VDD VDD high2_n sky130_fd_sc_hd__nand2_1
xhigh3 A2 A3 VSS VSS VDD VDD high3_n sky130_fd_sc_hd__nand2_1

* ROW HEADS
* One pull-up a group of four rows feeds the select pfets of all four, since only one of them
* switches at a time.
XMhead0 head0 high0_n VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the select pfet of one row
XMhead1 head1 high1_n VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the select pfet of one row
XMhead2 head2 high2_n VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the select pfet of one row
XMhead3 head3 high3_n VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the select pfet of one row

* ROW DRIVERS
xdriver0 low0_n high0_n head0 WL0 VDD VSS wordline_driver
xdriver1 low1_n high0_n head0 WL1 VDD VSS wordline_driver
xdriver2 low2_n high0_n head0 WL2 VDD VSS wordline_driver
xdriver3 low3_n high0_n head0 WL3 VDD VSS wordline_driver
xdriver4 low0_n high1_n head1 WL4 VDD VSS wordline_driver
xdriver5 low1_n high1_n head1 WL5 VDD VSS wordline_driver
xdriver6 low2_n high1_n head1 WL6 VDD VSS wordline_driver
xdriver7 low3_n high1_n head1 WL7 VDD VSS wordline_driver
xdriver8 low0_n high2_n head2 WL8 VDD VSS wordline_driver
xdriver9 low1_n high2_n head2 WL9 VDD VSS wordline_driver
xdriver10 low2_n high2_n head2 WL10 VDD VSS wordline_driver
xdriver11 low3_n high2_n head2 WL11 VDD VSS wordline_driver
xdriver12 low0_n high3_n head3 WL12 VDD VSS wordline_driver
xdriver13 low1_n high3_n head3 WL13 VDD VSS wordline_driver
xdriver14 low2_n high3_n head3 WL14 VDD VSS wordline_driver
xdriver15 low3_n high3_n head3 WL15 VDD VSS wordline_driver
.ends
