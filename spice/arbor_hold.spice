.include control.spice
.include row_decoder.spice
.include write_assist.spice
.include array.spice

.subckt arbor_hold VDD VSS CLK ADDR0 ADDR1 ADDR2 ADDR3 WE RE
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ REF0 REF1 REF2 REF3 REF4 CAL_BYPASS RST_N READY SLEEP

* CONTROL
xctl CLK SLEEP WE RE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ RA0 RA1 RA2 RA3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ WEN WWL_EN WAL_EN RWL_EN PRE_N SAE LADDER_EN FBVDD VDD VSS control

* ROWS
xwdec RA0 RA1 RA2 RA3 WWL_EN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS row_decoder
xrdec RA0 RA1 RA2 RA3 RWL_EN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS row_decoder
xwal WAL_EN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15 VDD VSS write_assist

* ARRAY
* The replica column's data input is tied high, so every word write stores a 1 in it.
xarr WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD WEN PRE_N SAE VREF
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 QR FBVDD VDD VSS array

* FEEDBACK SUPPLY
xfb SLEEP FBVDD VDD VSS feedback_supply

* REFERENCE
* The code comes from REF until the calibration logic drives the selector.
xlad LADDER_EN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 VDD VSS reference_ladder
xsel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ REF0 REF1 REF2 REF3 REF4 VREF VDD VSS tap_selector
* About 17 bitlines of charge, so that the kickback of 17 amplifiers moves VREF as little as one RBL.
xcref VREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* OUTPUTS
xout0 Q0 VSS VSS VDD VDD DOUT0 sky130_fd_sc_hd__buf_2
xout1 Q1 VSS VSS VDD VDD DOUT1 sky130_fd_sc_hd__buf_2
xout2 Q2 VSS VSS VDD VDD DOUT2 sky130_fd_sc_hd__buf_2
xout3 Q3 VSS VSS VDD VDD DOUT3 sky130_fd_sc_hd__buf_2
xout4 Q4 VSS VSS VDD VDD DOUT4 sky130_fd_sc_hd__buf_2
xout5 Q5 VSS VSS VDD VDD DOUT5 sky130_fd_sc_hd__buf_2
xout6 Q6 VSS VSS VDD VDD DOUT6 sky130_fd_sc_hd__buf_2
xout7 Q7 VSS VSS VDD VDD DOUT7 sky130_fd_sc_hd__buf_2
xout8 Q8 VSS VSS VDD VDD DOUT8 sky130_fd_sc_hd__buf_2
xout9 Q9 VSS VSS VDD VDD DOUT9 sky130_fd_sc_hd__buf_2
xout10 Q10 VSS VSS VDD VDD DOUT10 sky130_fd_sc_hd__buf_2
xout11 Q11 VSS VSS VDD VDD DOUT11 sky130_fd_sc_hd__buf_2
xout12 Q12 VSS VSS VDD VDD DOUT12 sky130_fd_sc_hd__buf_2
xout13 Q13 VSS VSS VDD VDD DOUT13 sky130_fd_sc_hd__buf_2
xout14 Q14 VSS VSS VDD VDD DOUT14 sky130_fd_sc_hd__buf_2
xout15 Q15 VSS VSS VDD VDD DOUT15 sky130_fd_sc_hd__buf_2

* TIES
* READY stays low until the calibration logic drives it.
xready VDD VSS VSS VDD VDD READY sky130_fd_sc_hd__inv_1
.ends arbor_hold
