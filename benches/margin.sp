arbor-hold read margin, replica and four data columns, code search and read

.include ../spice/array.spice
.include ../spice/control.spice
.include ../spice/row_decoder.spice

.param tclk=20n
.param ref_code=8
.param twait=60n

* CONTROL AND ROWS
* The strobe comes from the control's own delay chain, so it moves with the corner.
xctl CLK SLEEP VDD VDD 0 RE A0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 RA0 RA1 RA2 RA3
+ DX0 DX1 DX2 DX3 DX4 DX5 DX6 DX7 DX8 DX9 DX10 DX11 DX12 DX13 DX14 DX15 DR
+ WEN WWL_EN WAL_EN RWL_EN PRE_N SAE LADDER_EN CLEAR_N FBVDD VDD 0 control
xrdec RA0 RA1 RA2 RA3 RWL_EN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD 0 row_decoder
vdd VDD 0 {vdd}
xfb SLEEP FBVDD VDD 0 feedback_supply

* COLUMNS
* Row 0 holds 1 and row 1 holds 0 in the replica and four data columns, every other row 1. SAE
* runs on the array's own wire, with the replica column at its far end.
xwire SAE sae0 sae1 sae2 sae3 sae4 sae5 sae6 sae7 sae8 sae9 sae10 sae11 sae12 sae13 sae14 sae15 sae_far 0 sae_wire
xrep VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD WEN PRE_N sae_far VREF QR FBVDD VDD 0 column
xout_qr QR 0 0 VDD VDD DOUT_QR sky130_fd_sc_hd__buf_2
xcol0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD WEN PRE_N sae0 VREF Q0 FBVDD VDD 0 column
xout_q0 Q0 0 0 VDD VDD DOUT_Q0 sky130_fd_sc_hd__buf_2
xcol1 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD WEN PRE_N sae1 VREF Q1 FBVDD VDD 0 column
xout_q1 Q1 0 0 VDD VDD DOUT_Q1 sky130_fd_sc_hd__buf_2
xcol2 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD WEN PRE_N sae2 VREF Q2 FBVDD VDD 0 column
xout_q2 Q2 0 0 VDD VDD DOUT_Q2 sky130_fd_sc_hd__buf_2
xcol3 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD WEN PRE_N sae3 VREF Q3 FBVDD VDD 0 column
xout_q3 Q3 0 0 VDD VDD DOUT_Q3 sky130_fd_sc_hd__buf_2

* OTHER COLUMNS
* The read devices of the other twelve columns in rows 0 and 1, each pair on a bitline with its
* precharge and amplifier, and the junctions and wire of the fourteen cells left out lumped. Their
* amplifiers load SAE and VREF as in the macro.
xrow0_0 VDD 0 VDD RWL0 RBL_0 FBVDD VDD 0 bitcell
xrow1_0 VDD 0 VDD RWL1 RBL_0 FBVDD VDD 0 bitcell
xpre_0 PRE_N RBL_0 VDD 0 precharge
crbl_0 RBL_0 0 15f
xsa_0 RBL_0 VREF sae4 QO_0 QBO_0 VDD 0 sense_amp
xrow0_1 VDD 0 VDD RWL0 RBL_1 FBVDD VDD 0 bitcell
xrow1_1 VDD 0 VDD RWL1 RBL_1 FBVDD VDD 0 bitcell
xpre_1 PRE_N RBL_1 VDD 0 precharge
crbl_1 RBL_1 0 15f
xsa_1 RBL_1 VREF sae5 QO_1 QBO_1 VDD 0 sense_amp
xrow0_2 VDD 0 VDD RWL0 RBL_2 FBVDD VDD 0 bitcell
xrow1_2 VDD 0 VDD RWL1 RBL_2 FBVDD VDD 0 bitcell
xpre_2 PRE_N RBL_2 VDD 0 precharge
crbl_2 RBL_2 0 15f
xsa_2 RBL_2 VREF sae6 QO_2 QBO_2 VDD 0 sense_amp
xrow0_3 VDD 0 VDD RWL0 RBL_3 FBVDD VDD 0 bitcell
xrow1_3 VDD 0 VDD RWL1 RBL_3 FBVDD VDD 0 bitcell
xpre_3 PRE_N RBL_3 VDD 0 precharge
crbl_3 RBL_3 0 15f
xsa_3 RBL_3 VREF sae7 QO_3 QBO_3 VDD 0 sense_amp
xrow0_4 VDD 0 VDD RWL0 RBL_4 FBVDD VDD 0 bitcell
xrow1_4 VDD 0 VDD RWL1 RBL_4 FBVDD VDD 0 bitcell
xpre_4 PRE_N RBL_4 VDD 0 precharge
crbl_4 RBL_4 0 15f
xsa_4 RBL_4 VREF sae8 QO_4 QBO_4 VDD 0 sense_amp
xrow0_5 VDD 0 VDD RWL0 RBL_5 FBVDD VDD 0 bitcell
xrow1_5 VDD 0 VDD RWL1 RBL_5 FBVDD VDD 0 bitcell
xpre_5 PRE_N RBL_5 VDD 0 precharge
crbl_5 RBL_5 0 15f
xsa_5 RBL_5 VREF sae9 QO_5 QBO_5 VDD 0 sense_amp
xrow0_6 VDD 0 VDD RWL0 RBL_6 FBVDD VDD 0 bitcell
xrow1_6 VDD 0 VDD RWL1 RBL_6 FBVDD VDD 0 bitcell
xpre_6 PRE_N RBL_6 VDD 0 precharge
crbl_6 RBL_6 0 15f
xsa_6 RBL_6 VREF sae10 QO_6 QBO_6 VDD 0 sense_amp
xrow0_7 VDD 0 VDD RWL0 RBL_7 FBVDD VDD 0 bitcell
xrow1_7 VDD 0 VDD RWL1 RBL_7 FBVDD VDD 0 bitcell
xpre_7 PRE_N RBL_7 VDD 0 precharge
crbl_7 RBL_7 0 15f
xsa_7 RBL_7 VREF sae11 QO_7 QBO_7 VDD 0 sense_amp
xrow0_8 VDD 0 VDD RWL0 RBL_8 FBVDD VDD 0 bitcell
xrow1_8 VDD 0 VDD RWL1 RBL_8 FBVDD VDD 0 bitcell
xpre_8 PRE_N RBL_8 VDD 0 precharge
crbl_8 RBL_8 0 15f
xsa_8 RBL_8 VREF sae12 QO_8 QBO_8 VDD 0 sense_amp
xrow0_9 VDD 0 VDD RWL0 RBL_9 FBVDD VDD 0 bitcell
xrow1_9 VDD 0 VDD RWL1 RBL_9 FBVDD VDD 0 bitcell
xpre_9 PRE_N RBL_9 VDD 0 precharge
crbl_9 RBL_9 0 15f
xsa_9 RBL_9 VREF sae13 QO_9 QBO_9 VDD 0 sense_amp
xrow0_10 VDD 0 VDD RWL0 RBL_10 FBVDD VDD 0 bitcell
xrow1_10 VDD 0 VDD RWL1 RBL_10 FBVDD VDD 0 bitcell
xpre_10 PRE_N RBL_10 VDD 0 precharge
crbl_10 RBL_10 0 15f
xsa_10 RBL_10 VREF sae14 QO_10 QBO_10 VDD 0 sense_amp
xrow0_11 VDD 0 VDD RWL0 RBL_11 FBVDD VDD 0 bitcell
xrow1_11 VDD 0 VDD RWL1 RBL_11 FBVDD VDD 0 bitcell
xpre_11 PRE_N RBL_11 VDD 0 precharge
crbl_11 RBL_11 0 15f
xsa_11 RBL_11 VREF sae15 QO_11 QBO_11 VDD 0 sense_amp

* REFERENCE
xlad LADDER_EN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 VDD 0 reference_ladder
xsel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ REF0 REF1 REF2 REF3 REF4 VREF VDD 0 tap_selector
xcref VREF 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* DATA
* VREF and the reference side of each amplifier start at the level of the tap at the pin code,
* which the ladder puts at (64 + code)/96 of the supply. The ladder's own nodes start from 0 V.
.ic v(VREF)={vdd*(64+ref_code)/96} v(xrep.xsa.sample_ref)={vdd*(64+ref_code)/96} v(xcol0.xsa.sample_ref)={vdd*(64+ref_code)/96} v(xcol1.xsa.sample_ref)={vdd*(64+ref_code)/96} v(xcol2.xsa.sample_ref)={vdd*(64+ref_code)/96} v(xcol3.xsa.sample_ref)={vdd*(64+ref_code)/96}
.ic v(xsa_0.sample_ref)={vdd*(64+ref_code)/96} v(xsa_1.sample_ref)={vdd*(64+ref_code)/96} v(xsa_2.sample_ref)={vdd*(64+ref_code)/96} v(xsa_3.sample_ref)={vdd*(64+ref_code)/96} v(xsa_4.sample_ref)={vdd*(64+ref_code)/96} v(xsa_5.sample_ref)={vdd*(64+ref_code)/96}
.ic v(xsa_6.sample_ref)={vdd*(64+ref_code)/96} v(xsa_7.sample_ref)={vdd*(64+ref_code)/96} v(xsa_8.sample_ref)={vdd*(64+ref_code)/96} v(xsa_9.sample_ref)={vdd*(64+ref_code)/96} v(xsa_10.sample_ref)={vdd*(64+ref_code)/96} v(xsa_11.sample_ref)={vdd*(64+ref_code)/96}
.ic v(xrep.xcell0.sn)={vdd} v(xrep.xcell0.fp)=0 v(xrep.xcell2.sn)={vdd} v(xrep.xcell2.fp)=0 v(xrep.xcell3.sn)={vdd} v(xrep.xcell3.fp)=0 v(xrep.xcell4.sn)={vdd} v(xrep.xcell4.fp)=0 v(xrep.xcell5.sn)={vdd} v(xrep.xcell5.fp)=0 v(xrep.xcell6.sn)={vdd} v(xrep.xcell6.fp)=0 v(xrep.xcell7.sn)={vdd} v(xrep.xcell7.fp)=0 v(xrep.xcell8.sn)={vdd} v(xrep.xcell8.fp)=0 v(xrep.xcell9.sn)={vdd} v(xrep.xcell9.fp)=0 v(xrep.xcell10.sn)={vdd} v(xrep.xcell10.fp)=0 v(xrep.xcell11.sn)={vdd} v(xrep.xcell11.fp)=0 v(xrep.xcell12.sn)={vdd} v(xrep.xcell12.fp)=0 v(xrep.xcell13.sn)={vdd} v(xrep.xcell13.fp)=0 v(xrep.xcell14.sn)={vdd} v(xrep.xcell14.fp)=0 v(xrep.xcell15.sn)={vdd} v(xrep.xcell15.fp)=0
.ic v(xrep.xcell1.sn)=0 v(xrep.xcell1.fp)={vdd}
.ic v(xcol0.xcell0.sn)={vdd} v(xcol0.xcell0.fp)=0 v(xcol0.xcell2.sn)={vdd} v(xcol0.xcell2.fp)=0 v(xcol0.xcell3.sn)={vdd} v(xcol0.xcell3.fp)=0 v(xcol0.xcell4.sn)={vdd} v(xcol0.xcell4.fp)=0 v(xcol0.xcell5.sn)={vdd} v(xcol0.xcell5.fp)=0 v(xcol0.xcell6.sn)={vdd} v(xcol0.xcell6.fp)=0 v(xcol0.xcell7.sn)={vdd} v(xcol0.xcell7.fp)=0 v(xcol0.xcell8.sn)={vdd} v(xcol0.xcell8.fp)=0 v(xcol0.xcell9.sn)={vdd} v(xcol0.xcell9.fp)=0 v(xcol0.xcell10.sn)={vdd} v(xcol0.xcell10.fp)=0 v(xcol0.xcell11.sn)={vdd} v(xcol0.xcell11.fp)=0 v(xcol0.xcell12.sn)={vdd} v(xcol0.xcell12.fp)=0 v(xcol0.xcell13.sn)={vdd} v(xcol0.xcell13.fp)=0 v(xcol0.xcell14.sn)={vdd} v(xcol0.xcell14.fp)=0 v(xcol0.xcell15.sn)={vdd} v(xcol0.xcell15.fp)=0
.ic v(xcol0.xcell1.sn)=0 v(xcol0.xcell1.fp)={vdd}
.ic v(xcol1.xcell0.sn)={vdd} v(xcol1.xcell0.fp)=0 v(xcol1.xcell2.sn)={vdd} v(xcol1.xcell2.fp)=0 v(xcol1.xcell3.sn)={vdd} v(xcol1.xcell3.fp)=0 v(xcol1.xcell4.sn)={vdd} v(xcol1.xcell4.fp)=0 v(xcol1.xcell5.sn)={vdd} v(xcol1.xcell5.fp)=0 v(xcol1.xcell6.sn)={vdd} v(xcol1.xcell6.fp)=0 v(xcol1.xcell7.sn)={vdd} v(xcol1.xcell7.fp)=0 v(xcol1.xcell8.sn)={vdd} v(xcol1.xcell8.fp)=0 v(xcol1.xcell9.sn)={vdd} v(xcol1.xcell9.fp)=0 v(xcol1.xcell10.sn)={vdd} v(xcol1.xcell10.fp)=0 v(xcol1.xcell11.sn)={vdd} v(xcol1.xcell11.fp)=0 v(xcol1.xcell12.sn)={vdd} v(xcol1.xcell12.fp)=0 v(xcol1.xcell13.sn)={vdd} v(xcol1.xcell13.fp)=0 v(xcol1.xcell14.sn)={vdd} v(xcol1.xcell14.fp)=0 v(xcol1.xcell15.sn)={vdd} v(xcol1.xcell15.fp)=0
.ic v(xcol1.xcell1.sn)=0 v(xcol1.xcell1.fp)={vdd}
.ic v(xcol2.xcell0.sn)={vdd} v(xcol2.xcell0.fp)=0 v(xcol2.xcell2.sn)={vdd} v(xcol2.xcell2.fp)=0 v(xcol2.xcell3.sn)={vdd} v(xcol2.xcell3.fp)=0 v(xcol2.xcell4.sn)={vdd} v(xcol2.xcell4.fp)=0 v(xcol2.xcell5.sn)={vdd} v(xcol2.xcell5.fp)=0 v(xcol2.xcell6.sn)={vdd} v(xcol2.xcell6.fp)=0 v(xcol2.xcell7.sn)={vdd} v(xcol2.xcell7.fp)=0 v(xcol2.xcell8.sn)={vdd} v(xcol2.xcell8.fp)=0 v(xcol2.xcell9.sn)={vdd} v(xcol2.xcell9.fp)=0 v(xcol2.xcell10.sn)={vdd} v(xcol2.xcell10.fp)=0 v(xcol2.xcell11.sn)={vdd} v(xcol2.xcell11.fp)=0 v(xcol2.xcell12.sn)={vdd} v(xcol2.xcell12.fp)=0 v(xcol2.xcell13.sn)={vdd} v(xcol2.xcell13.fp)=0 v(xcol2.xcell14.sn)={vdd} v(xcol2.xcell14.fp)=0 v(xcol2.xcell15.sn)={vdd} v(xcol2.xcell15.fp)=0
.ic v(xcol2.xcell1.sn)=0 v(xcol2.xcell1.fp)={vdd}
.ic v(xcol3.xcell0.sn)={vdd} v(xcol3.xcell0.fp)=0 v(xcol3.xcell2.sn)={vdd} v(xcol3.xcell2.fp)=0 v(xcol3.xcell3.sn)={vdd} v(xcol3.xcell3.fp)=0 v(xcol3.xcell4.sn)={vdd} v(xcol3.xcell4.fp)=0 v(xcol3.xcell5.sn)={vdd} v(xcol3.xcell5.fp)=0 v(xcol3.xcell6.sn)={vdd} v(xcol3.xcell6.fp)=0 v(xcol3.xcell7.sn)={vdd} v(xcol3.xcell7.fp)=0 v(xcol3.xcell8.sn)={vdd} v(xcol3.xcell8.fp)=0 v(xcol3.xcell9.sn)={vdd} v(xcol3.xcell9.fp)=0 v(xcol3.xcell10.sn)={vdd} v(xcol3.xcell10.fp)=0 v(xcol3.xcell11.sn)={vdd} v(xcol3.xcell11.fp)=0 v(xcol3.xcell12.sn)={vdd} v(xcol3.xcell12.fp)=0 v(xcol3.xcell13.sn)={vdd} v(xcol3.xcell13.fp)=0 v(xcol3.xcell14.sn)={vdd} v(xcol3.xcell14.fp)=0 v(xcol3.xcell15.sn)={vdd} v(xcol3.xcell15.fp)=0
.ic v(xcol3.xcell1.sn)=0 v(xcol3.xcell1.fp)={vdd}
.ic v(xrow0_0.sn)={vdd} v(xrow0_0.fp)=0 v(xrow0_1.sn)={vdd} v(xrow0_1.fp)=0 v(xrow0_2.sn)={vdd} v(xrow0_2.fp)=0 v(xrow0_3.sn)={vdd} v(xrow0_3.fp)=0 v(xrow0_4.sn)={vdd} v(xrow0_4.fp)=0 v(xrow0_5.sn)={vdd} v(xrow0_5.fp)=0 v(xrow0_6.sn)={vdd} v(xrow0_6.fp)=0 v(xrow0_7.sn)={vdd} v(xrow0_7.fp)=0 v(xrow0_8.sn)={vdd} v(xrow0_8.fp)=0 v(xrow0_9.sn)={vdd} v(xrow0_9.fp)=0 v(xrow0_10.sn)={vdd} v(xrow0_10.fp)=0 v(xrow0_11.sn)={vdd} v(xrow0_11.fp)=0 v(xrow1_0.sn)={vdd} v(xrow1_0.fp)=0 v(xrow1_1.sn)={vdd} v(xrow1_1.fp)=0 v(xrow1_2.sn)={vdd} v(xrow1_2.fp)=0 v(xrow1_3.sn)={vdd} v(xrow1_3.fp)=0 v(xrow1_4.sn)={vdd} v(xrow1_4.fp)=0 v(xrow1_5.sn)={vdd} v(xrow1_5.fp)=0 v(xrow1_6.sn)={vdd} v(xrow1_6.fp)=0 v(xrow1_7.sn)={vdd} v(xrow1_7.fp)=0 v(xrow1_8.sn)={vdd} v(xrow1_8.fp)=0 v(xrow1_9.sn)={vdd} v(xrow1_9.fp)=0 v(xrow1_10.sn)={vdd} v(xrow1_10.fp)=0 v(xrow1_11.sn)={vdd} v(xrow1_11.fp)=0

* STIMULUS
* The code, RE and the row are set between clock edges by the search in the measurement include,
* through kit buffers. The code starts at the pin code. The first edge waits for the ladder, which
* starts from 0 V and holds VREF within 1 mV of its settled level after about 70 ns at ss_cold.
vclk CLK_S 0 pulse(0 {vdd} {twait+tclk} 200p 200p {tclk/2-200p} {tclk})
rclk CLK_S CLK 200
vbuf VBUF 0 {vdd}
vcode0 CODE0 0 dc {vdd*(floor(ref_code/1)-2*floor(ref_code/2))}
xcode0 CODE0 0 0 VBUF VBUF REF0 sky130_fd_sc_hd__buf_1
vcode1 CODE1 0 dc {vdd*(floor(ref_code/2)-2*floor(ref_code/4))}
xcode1 CODE1 0 0 VBUF VBUF REF1 sky130_fd_sc_hd__buf_1
vcode2 CODE2 0 dc {vdd*(floor(ref_code/4)-2*floor(ref_code/8))}
xcode2 CODE2 0 0 VBUF VBUF REF2 sky130_fd_sc_hd__buf_1
vcode3 CODE3 0 dc {vdd*(floor(ref_code/8)-2*floor(ref_code/16))}
xcode3 CODE3 0 0 VBUF VBUF REF3 sky130_fd_sc_hd__buf_1
vcode4 CODE4 0 dc {vdd*(floor(ref_code/16)-2*floor(ref_code/32))}
xcode4 CODE4 0 0 VBUF VBUF REF4 sky130_fd_sc_hd__buf_1
vre RE_S 0 dc 0
xre RE_S 0 0 VBUF VBUF RE sky130_fd_sc_hd__buf_1
vrow ROW_S 0 dc 0
xrow ROW_S 0 0 VBUF VBUF A0 sky130_fd_sc_hd__buf_1
vsleep SLEEP_S 0 0
rsleep SLEEP_S SLEEP 500

* The run starts from the initial conditions, with no operating point: gmin stepping through the
* latches of the control took most of a run's time. The steps are the macro deck's. Left at the
* default, the largest step was the 200 ps print step, which took 1.7 times the time points and
* about 1.25 times the run time for the same margins within 0.5 mV at ss_cold.
.tran {tclk/80} {twait+28.5*tclk} 0 {tclk/20} uic
.save v(vdd) v(clk) v(sae_far) v(vref) v(qr) v(q0) v(q1) v(q2) v(q3) v(xrep.rbl) v(xcol0.rbl) v(xcol1.rbl) v(xcol2.rbl) v(xcol3.rbl)
.save v(ref0) v(ref1) v(ref2) v(ref3) v(ref4)
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31)

* The search in the include resumes from this first stop, half a cycle before the first edge.
* tclk and twait repeat the parameters above.
.control
let tclk = 20n
let twait = 60n
let first_stop = twait + 0.5*tclk
stop when time = $&first_stop
run
.endc
.include measures/margin.inc

.end
