.include control.spice
.include row_decoder.spice
.include write_assist.spice
.include array.spice

.subckt arbor_hold VDD VSS CLK ADDR0 ADDR1 ADDR2 ADDR3 WE RE
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ REF0 REF1 REF2 REF3 REF4 CAL_BYPASS RST_N READY SLEEP

* CONTROL
xctl CLK SLEEP RST_N READY WE RE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ CAL_WE CAL_RE CAL_ROW CAL_DATA RA0 RA1 RA2 RA3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DR
+ WEN WWL_EN WAL_EN RWL_EN PRE_N SAE LADDER_EN CLEAR_N FBVDD VDD VSS control

* CALIBRATION LOGIC
* The state machine runs in Icarus through d_cosim, compiled into build/ by make. The input
* bridges switch at half the supply with no band between levels, because an unknown between 0
* and 1 gives Verilog two edges for every one of CLK. The bridges take their levels from the
* corner's supply, not from VDD as it ramps, and each output drives a kit cell first.
xbypass_in CAL_BYPASS VSS VSS VDD VDD bypass_buffered sky130_fd_sc_hd__buf_1 $ the logic's input stage, as on REF and QR
xref0_in REF0 VSS VSS VDD VDD ref0_buffered sky130_fd_sc_hd__buf_1
xref1_in REF1 VSS VSS VDD VDD ref1_buffered sky130_fd_sc_hd__buf_1
xref2_in REF2 VSS VSS VDD VDD ref2_buffered sky130_fd_sc_hd__buf_1
xref3_in REF3 VSS VSS VDD VDD ref3_buffered sky130_fd_sc_hd__buf_1
xref4_in REF4 VSS VSS VDD VDD ref4_buffered sky130_fd_sc_hd__buf_1
xreplica_in QR VSS VSS VDD VDD replica_buffered sky130_fd_sc_hd__buf_1 $ lightly loads the replica's latch, as DOUT's buf_2 does the others

.model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=300p t_fall=300p)
.model calibration_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/calibration.vvp"]
alogic_in [CLK RST_N SLEEP bypass_buffered ref4_buffered ref3_buffered ref2_buffered ref1_buffered ref0_buffered replica_buffered]
+ [clk_d rst_n_d sleep_d bypass_d ref4_d ref3_d ref2_d ref1_d ref0_d replica_d] logic_input
alogic [clk_d rst_n_d sleep_d bypass_d ref4_d ref3_d ref2_d ref1_d ref0_d replica_d]
+ [code4_d code3_d code2_d code1_d code0_d ready_d cal_we_d cal_re_d cal_row_d cal_data_d] calibration_logic
alogic_out [code4_d code3_d code2_d code1_d code0_d ready_d cal_we_d cal_re_d cal_row_d cal_data_d]
+ [code4_bridge code3_bridge code2_bridge code1_bridge code0_bridge ready_bridge cal_we_bridge cal_re_bridge cal_row_bridge cal_data_bridge] logic_output

xcode0_out code0_bridge VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2 $ the selector's inverter and one level of gates
xcode1_out code1_bridge VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
xcode2_out code2_bridge VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
xcode3_out code3_bridge VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
xcode4_out code4_bridge VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
xready_out ready_bridge VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_4 $ 20 gates of the control and the pin
xcal_we_out cal_we_bridge VSS VSS VDD VDD CAL_WE sky130_fd_sc_hd__buf_2 $ one gate of the control's pin gating
xcal_re_out cal_re_bridge VSS VSS VDD VDD CAL_RE sky130_fd_sc_hd__buf_2
xcal_row_out cal_row_bridge VSS VSS VDD VDD CAL_ROW sky130_fd_sc_hd__buf_2
xcal_data_out cal_data_bridge VSS VSS VDD VDD CAL_DATA sky130_fd_sc_hd__buf_2 $ 16 data gates and the replica's latch

* ROWS
xwdec RA0 RA1 RA2 RA3 WWL_EN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS row_decoder
xrdec RA0 RA1 RA2 RA3 RWL_EN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS row_decoder
xwal WAL_EN CLEAR_N WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15 VDD VSS write_assist

* ARRAY
xarr WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DR WEN PRE_N SAE VREF
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 QR FBVDD VDD VSS array

* FEEDBACK SUPPLY
xfb SLEEP FBVDD VDD VSS feedback_supply

* REFERENCE
xlad LADDER_EN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 VDD VSS reference_ladder
xsel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ CODE0 CODE1 CODE2 CODE3 CODE4 VREF VDD VSS tap_selector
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
.ends arbor_hold
