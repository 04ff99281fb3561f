arbor-hold read access, clock to output through the control, read decoder and column

.include ../spice/array.spice
.include ../spice/control.spice
.include ../spice/row_decoder.spice

.param tclk=20n
.param tedge=200p
.param ref_code=19
.param twait=80n

* CIRCUIT
* Every cell holds 1 but row 7. Unselected 1s feed the bitline from their word lines once it falls.
xctl CLK SLEEP VDD VDD WE RE A0 A1 A2 A3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 RA0 RA1 RA2 RA3
+ DX0 DX1 DX2 DX3 DX4 DX5 DX6 DX7 DX8 DX9 DX10 DX11 DX12 DX13 DX14 DX15 DR
+ WEN WWL_EN WAL_EN RWL_EN PRE_N SAE LADDER_EN CLEAR_N FBVDD VDD 0 control
xrdec RA0 RA1 RA2 RA3 RWL_EN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD 0 row_decoder
xcol VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD WEN PRE_N sae_far VREF Q FBVDD VDD 0 column
vdd VDD 0 {vdd}
xfb SLEEP FBVDD VDD 0 feedback_supply

* OUTPUT
* The macro's output buffer, loaded by a kit inverter.
xout Q 0 0 VDD VDD DOUT sky130_fd_sc_hd__buf_2
xnext DOUT 0 0 VDD VDD DOUT_N sky130_fd_sc_hd__inv_1

* OTHER COLUMNS
* SAE reaches this column at the far end of the array's own wire, as it does the replica column.
* Rows 3 and 7 of the other sixteen columns hold 1, so RWL3 and RWL7 carry 17 cells of 1. Each
* column keeps those two cells, its precharge and its amplifier, with the junctions and wire of
* the fourteen cells left out lumped.
xwire SAE sae0 sae1 sae2 sae3 sae4 sae5 sae6 sae7 sae8 sae9 sae10 sae11 sae12 sae13 sae14 sae15 sae_far 0 sae_wire
xload3_0 VDD 0 VDD RWL3 RBL_0 FBVDD VDD 0 bitcell
xload7_0 VDD 0 VDD RWL7 RBL_0 FBVDD VDD 0 bitcell
xpre_0 PRE_N RBL_0 VDD 0 precharge
crbl_0 RBL_0 0 15f
xsa_0 RBL_0 VREF sae0 Q_0 QB_0 VDD 0 sense_amp
xload3_1 VDD 0 VDD RWL3 RBL_1 FBVDD VDD 0 bitcell
xload7_1 VDD 0 VDD RWL7 RBL_1 FBVDD VDD 0 bitcell
xpre_1 PRE_N RBL_1 VDD 0 precharge
crbl_1 RBL_1 0 15f
xsa_1 RBL_1 VREF sae1 Q_1 QB_1 VDD 0 sense_amp
xload3_2 VDD 0 VDD RWL3 RBL_2 FBVDD VDD 0 bitcell
xload7_2 VDD 0 VDD RWL7 RBL_2 FBVDD VDD 0 bitcell
xpre_2 PRE_N RBL_2 VDD 0 precharge
crbl_2 RBL_2 0 15f
xsa_2 RBL_2 VREF sae2 Q_2 QB_2 VDD 0 sense_amp
xload3_3 VDD 0 VDD RWL3 RBL_3 FBVDD VDD 0 bitcell
xload7_3 VDD 0 VDD RWL7 RBL_3 FBVDD VDD 0 bitcell
xpre_3 PRE_N RBL_3 VDD 0 precharge
crbl_3 RBL_3 0 15f
xsa_3 RBL_3 VREF sae3 Q_3 QB_3 VDD 0 sense_amp
xload3_4 VDD 0 VDD RWL3 RBL_4 FBVDD VDD 0 bitcell
xload7_4 VDD 0 VDD RWL7 RBL_4 FBVDD VDD 0 bitcell
xpre_4 PRE_N RBL_4 VDD 0 precharge
crbl_4 RBL_4 0 15f
xsa_4 RBL_4 VREF sae4 Q_4 QB_4 VDD 0 sense_amp
xload3_5 VDD 0 VDD RWL3 RBL_5 FBVDD VDD 0 bitcell
xload7_5 VDD 0 VDD RWL7 RBL_5 FBVDD VDD 0 bitcell
xpre_5 PRE_N RBL_5 VDD 0 precharge
crbl_5 RBL_5 0 15f
xsa_5 RBL_5 VREF sae5 Q_5 QB_5 VDD 0 sense_amp
xload3_6 VDD 0 VDD RWL3 RBL_6 FBVDD VDD 0 bitcell
xload7_6 VDD 0 VDD RWL7 RBL_6 FBVDD VDD 0 bitcell
xpre_6 PRE_N RBL_6 VDD 0 precharge
crbl_6 RBL_6 0 15f
xsa_6 RBL_6 VREF sae6 Q_6 QB_6 VDD 0 sense_amp
xload3_7 VDD 0 VDD RWL3 RBL_7 FBVDD VDD 0 bitcell
xload7_7 VDD 0 VDD RWL7 RBL_7 FBVDD VDD 0 bitcell
xpre_7 PRE_N RBL_7 VDD 0 precharge
crbl_7 RBL_7 0 15f
xsa_7 RBL_7 VREF sae7 Q_7 QB_7 VDD 0 sense_amp
xload3_8 VDD 0 VDD RWL3 RBL_8 FBVDD VDD 0 bitcell
xload7_8 VDD 0 VDD RWL7 RBL_8 FBVDD VDD 0 bitcell
xpre_8 PRE_N RBL_8 VDD 0 precharge
crbl_8 RBL_8 0 15f
xsa_8 RBL_8 VREF sae8 Q_8 QB_8 VDD 0 sense_amp
xload3_9 VDD 0 VDD RWL3 RBL_9 FBVDD VDD 0 bitcell
xload7_9 VDD 0 VDD RWL7 RBL_9 FBVDD VDD 0 bitcell
xpre_9 PRE_N RBL_9 VDD 0 precharge
crbl_9 RBL_9 0 15f
xsa_9 RBL_9 VREF sae9 Q_9 QB_9 VDD 0 sense_amp
xload3_10 VDD 0 VDD RWL3 RBL_10 FBVDD VDD 0 bitcell
xload7_10 VDD 0 VDD RWL7 RBL_10 FBVDD VDD 0 bitcell
xpre_10 PRE_N RBL_10 VDD 0 precharge
crbl_10 RBL_10 0 15f
xsa_10 RBL_10 VREF sae10 Q_10 QB_10 VDD 0 sense_amp
xload3_11 VDD 0 VDD RWL3 RBL_11 FBVDD VDD 0 bitcell
xload7_11 VDD 0 VDD RWL7 RBL_11 FBVDD VDD 0 bitcell
xpre_11 PRE_N RBL_11 VDD 0 precharge
crbl_11 RBL_11 0 15f
xsa_11 RBL_11 VREF sae11 Q_11 QB_11 VDD 0 sense_amp
xload3_12 VDD 0 VDD RWL3 RBL_12 FBVDD VDD 0 bitcell
xload7_12 VDD 0 VDD RWL7 RBL_12 FBVDD VDD 0 bitcell
xpre_12 PRE_N RBL_12 VDD 0 precharge
crbl_12 RBL_12 0 15f
xsa_12 RBL_12 VREF sae12 Q_12 QB_12 VDD 0 sense_amp
xload3_13 VDD 0 VDD RWL3 RBL_13 FBVDD VDD 0 bitcell
xload7_13 VDD 0 VDD RWL7 RBL_13 FBVDD VDD 0 bitcell
xpre_13 PRE_N RBL_13 VDD 0 precharge
crbl_13 RBL_13 0 15f
xsa_13 RBL_13 VREF sae13 Q_13 QB_13 VDD 0 sense_amp
xload3_14 VDD 0 VDD RWL3 RBL_14 FBVDD VDD 0 bitcell
xload7_14 VDD 0 VDD RWL7 RBL_14 FBVDD VDD 0 bitcell
xpre_14 PRE_N RBL_14 VDD 0 precharge
crbl_14 RBL_14 0 15f
xsa_14 RBL_14 VREF sae14 Q_14 QB_14 VDD 0 sense_amp
xload3_15 VDD 0 VDD RWL3 RBL_15 FBVDD VDD 0 bitcell
xload7_15 VDD 0 VDD RWL7 RBL_15 FBVDD VDD 0 bitcell
xpre_15 PRE_N RBL_15 VDD 0 precharge
crbl_15 RBL_15 0 15f
xsa_15 RBL_15 VREF sae15 Q_15 QB_15 VDD 0 sense_amp

* REFERENCE
* Ladder and selector at the code on REF, decoupled as in the macro.
xlad LADDER_EN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 VDD 0 reference_ladder
xsel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ REF0 REF1 REF2 REF3 REF4 VREF VDD 0 tap_selector
xcref VREF 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16
vref0 REF0_S 0 {vdd*(floor(ref_code/1)-2*floor(ref_code/2))}
rref0 REF0_S REF0 500
vref1 REF1_S 0 {vdd*(floor(ref_code/2)-2*floor(ref_code/4))}
rref1 REF1_S REF1 500
vref2 REF2_S 0 {vdd*(floor(ref_code/4)-2*floor(ref_code/8))}
rref2 REF2_S REF2 500
vref3 REF3_S 0 {vdd*(floor(ref_code/8)-2*floor(ref_code/16))}
rref3 REF3_S REF3 500
vref4 REF4_S 0 {vdd*(floor(ref_code/16)-2*floor(ref_code/32))}
rref4 REF4_S REF4 500

* DATA
* VREF and the reference side of each amplifier start at the level of the selected tap, which
* the ladder puts at (64 + code)/96 of the supply. The ladder's own nodes start from 0 V.
.ic v(VREF)={vdd*(64+ref_code)/96} v(xcol.xsa.sample_ref)={vdd*(64+ref_code)/96} v(xsa_0.sample_ref)={vdd*(64+ref_code)/96} v(xsa_1.sample_ref)={vdd*(64+ref_code)/96} v(xsa_2.sample_ref)={vdd*(64+ref_code)/96} v(xsa_3.sample_ref)={vdd*(64+ref_code)/96}
.ic v(xsa_4.sample_ref)={vdd*(64+ref_code)/96} v(xsa_5.sample_ref)={vdd*(64+ref_code)/96} v(xsa_6.sample_ref)={vdd*(64+ref_code)/96} v(xsa_7.sample_ref)={vdd*(64+ref_code)/96} v(xsa_8.sample_ref)={vdd*(64+ref_code)/96} v(xsa_9.sample_ref)={vdd*(64+ref_code)/96}
.ic v(xsa_10.sample_ref)={vdd*(64+ref_code)/96} v(xsa_11.sample_ref)={vdd*(64+ref_code)/96} v(xsa_12.sample_ref)={vdd*(64+ref_code)/96} v(xsa_13.sample_ref)={vdd*(64+ref_code)/96} v(xsa_14.sample_ref)={vdd*(64+ref_code)/96} v(xsa_15.sample_ref)={vdd*(64+ref_code)/96}
.ic v(xcol.xcell0.sn)={vdd} v(xcol.xcell0.fp)=0 v(xcol.xcell1.sn)={vdd} v(xcol.xcell1.fp)=0 v(xcol.xcell2.sn)={vdd} v(xcol.xcell2.fp)=0 v(xcol.xcell3.sn)={vdd} v(xcol.xcell3.fp)=0 v(xcol.xcell4.sn)={vdd} v(xcol.xcell4.fp)=0
.ic v(xcol.xcell5.sn)={vdd} v(xcol.xcell5.fp)=0 v(xcol.xcell6.sn)={vdd} v(xcol.xcell6.fp)=0 v(xcol.xcell8.sn)={vdd} v(xcol.xcell8.fp)=0 v(xcol.xcell9.sn)={vdd} v(xcol.xcell9.fp)=0 v(xcol.xcell10.sn)={vdd} v(xcol.xcell10.fp)=0
.ic v(xcol.xcell11.sn)={vdd} v(xcol.xcell11.fp)=0 v(xcol.xcell12.sn)={vdd} v(xcol.xcell12.fp)=0 v(xcol.xcell13.sn)={vdd} v(xcol.xcell13.fp)=0 v(xcol.xcell14.sn)={vdd} v(xcol.xcell14.fp)=0 v(xcol.xcell15.sn)={vdd} v(xcol.xcell15.fp)=0
.ic v(xcol.xcell7.sn)=0 v(xcol.xcell7.fp)={vdd}
.ic v(xload3_0.sn)={vdd} v(xload3_0.fp)=0 v(xload7_0.sn)={vdd} v(xload7_0.fp)=0 v(xload3_1.sn)={vdd} v(xload3_1.fp)=0 v(xload7_1.sn)={vdd} v(xload7_1.fp)=0 v(xload3_2.sn)={vdd} v(xload3_2.fp)=0
.ic v(xload7_2.sn)={vdd} v(xload7_2.fp)=0 v(xload3_3.sn)={vdd} v(xload3_3.fp)=0 v(xload7_3.sn)={vdd} v(xload7_3.fp)=0 v(xload3_4.sn)={vdd} v(xload3_4.fp)=0 v(xload7_4.sn)={vdd} v(xload7_4.fp)=0
.ic v(xload3_5.sn)={vdd} v(xload3_5.fp)=0 v(xload7_5.sn)={vdd} v(xload7_5.fp)=0 v(xload3_6.sn)={vdd} v(xload3_6.fp)=0 v(xload7_6.sn)={vdd} v(xload7_6.fp)=0 v(xload3_7.sn)={vdd} v(xload3_7.fp)=0
.ic v(xload7_7.sn)={vdd} v(xload7_7.fp)=0 v(xload3_8.sn)={vdd} v(xload3_8.fp)=0 v(xload7_8.sn)={vdd} v(xload7_8.fp)=0 v(xload3_9.sn)={vdd} v(xload3_9.fp)=0 v(xload7_9.sn)={vdd} v(xload7_9.fp)=0
.ic v(xload3_10.sn)={vdd} v(xload3_10.fp)=0 v(xload7_10.sn)={vdd} v(xload7_10.fp)=0 v(xload3_11.sn)={vdd} v(xload3_11.fp)=0 v(xload7_11.sn)={vdd} v(xload7_11.fp)=0 v(xload3_12.sn)={vdd} v(xload3_12.fp)=0
.ic v(xload7_12.sn)={vdd} v(xload7_12.fp)=0 v(xload3_13.sn)={vdd} v(xload3_13.fp)=0 v(xload7_13.sn)={vdd} v(xload7_13.fp)=0 v(xload3_14.sn)={vdd} v(xload3_14.fp)=0 v(xload7_14.sn)={vdd} v(xload7_14.fp)=0
.ic v(xload3_15.sn)={vdd} v(xload3_15.fp)=0 v(xload7_15.sn)={vdd} v(xload7_15.fp)=0

* STIMULUS
* Reads of row 7 (0), row 3 (1), row 7 (0) in cycles 1 to 3. The first edge waits for the ladder,
* which starts from 0 V and holds VREF within 1 mV of its settled level after about 70 ns at
* ss_cold.
vclk CLK_S 0 pulse(0 {vdd} {twait+tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk CLK_S CLK 200
vre RE_S 0 pulse(0 {vdd} {twait+0.5*tclk} {tedge} {tedge} {3*tclk-tedge} {10*tclk} 1)
rre RE_S RE 500
* Row 7 is 0111 and row 3 is 0011, so only A2 moves.
va2 A2_S 0 pulse({vdd} 0 {twait+1.5*tclk} {tedge} {tedge} {tclk-tedge} {10*tclk} 1)
ra2 A2_S A2 500
va0 A0_S 0 {vdd}
ra0 A0_S A0 500
va1 A1_S 0 {vdd}
ra1 A1_S A1 500
va3 A3_S 0 0
ra3 A3_S A3 500
vwe WE_S 0 0
rwe WE_S WE 500
vsleep SLEEP_S 0 0
rsleep SLEEP_S SLEEP 500

* The run starts from the initial conditions, with no operating point: gmin stepping through the
* latches of the control took most of a run's time.
.tran {tclk/200} {twait+4*tclk} uic
.save v(vdd) v(clk) v(dout) v(q) v(xcol.rbl) v(vref) v(sae_far) v(ref0) v(ref1) v(ref2) v(ref3) v(ref4)
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31)

.control
run
.endc
.include measures/read.inc

.end
