arbor-hold strobe, control into the SAE wire and the 17 amplifiers of the macro

.include ../spice/array.spice
.include ../spice/control.spice
.include ../spice/row_decoder.spice

.param tclk=20n
.param tedge=200p
.param ref_code=16

* CONTROL AND ROW
xctl CLK SLEEP VDD VDD WE RE A0 A1 A2 A3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 RA0 RA1 RA2 RA3
+ DX0 DX1 DX2 DX3 DX4 DX5 DX6 DX7 DX8 DX9 DX10 DX11 DX12 DX13 DX14 DX15 DR
+ WEN WWL_EN WAL_EN RWL_EN PRE_N SAE LADDER_EN CLEAR_N FBVDD VDD 0 control
xrdec RA0 RA1 RA2 RA3 RWL_EN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD 0 row_decoder
vdd VDD 0 {vdd}
xfb SLEEP FBVDD VDD 0 feedback_supply
* Rows 1 to 15 carry only their wire here.
crwl1 RWL1 0 10f
crwl2 RWL2 0 10f
crwl3 RWL3 0 10f
crwl4 RWL4 0 10f
crwl5 RWL5 0 10f
crwl6 RWL6 0 10f
crwl7 RWL7 0 10f
crwl8 RWL8 0 10f
crwl9 RWL9 0 10f
crwl10 RWL10 0 10f
crwl11 RWL11 0 10f
crwl12 RWL12 0 10f
crwl13 RWL13 0 10f
crwl14 RWL14 0 10f
crwl15 RWL15 0 10f

* STROBE WIRE AND AMPLIFIERS
* The 17 amplifiers sit on the taps of the array's own SAE wire, the replica column's at the far
* end. Each reads row 0 of its column: the read device of that cell, the precharge, and the
* junctions and wire of the fifteen cells left out. Even columns hold 1 and odd columns 0.
xwire SAE sae0 sae1 sae2 sae3 sae4 sae5 sae6 sae7 sae8 sae9 sae10 sae11 sae12 sae13 sae14 sae15 sae_far 0 sae_wire
xcell_0 VDD 0 VDD RWL0 RBL_0 FBVDD VDD 0 bitcell
xpre_0 PRE_N RBL_0 VDD 0 precharge
crbl_0 RBL_0 0 15f
xsa_0 RBL_0 VREF sae0 Q_0 QB_0 VDD 0 sense_amp
xout_0 Q_0 0 0 VDD VDD DOUT_0 sky130_fd_sc_hd__buf_2
xcell_1 VDD 0 VDD RWL0 RBL_1 FBVDD VDD 0 bitcell
xpre_1 PRE_N RBL_1 VDD 0 precharge
crbl_1 RBL_1 0 15f
xsa_1 RBL_1 VREF sae1 Q_1 QB_1 VDD 0 sense_amp
xout_1 Q_1 0 0 VDD VDD DOUT_1 sky130_fd_sc_hd__buf_2
xcell_2 VDD 0 VDD RWL0 RBL_2 FBVDD VDD 0 bitcell
xpre_2 PRE_N RBL_2 VDD 0 precharge
crbl_2 RBL_2 0 15f
xsa_2 RBL_2 VREF sae2 Q_2 QB_2 VDD 0 sense_amp
xout_2 Q_2 0 0 VDD VDD DOUT_2 sky130_fd_sc_hd__buf_2
xcell_3 VDD 0 VDD RWL0 RBL_3 FBVDD VDD 0 bitcell
xpre_3 PRE_N RBL_3 VDD 0 precharge
crbl_3 RBL_3 0 15f
xsa_3 RBL_3 VREF sae3 Q_3 QB_3 VDD 0 sense_amp
xout_3 Q_3 0 0 VDD VDD DOUT_3 sky130_fd_sc_hd__buf_2
xcell_4 VDD 0 VDD RWL0 RBL_4 FBVDD VDD 0 bitcell
xpre_4 PRE_N RBL_4 VDD 0 precharge
crbl_4 RBL_4 0 15f
xsa_4 RBL_4 VREF sae4 Q_4 QB_4 VDD 0 sense_amp
xout_4 Q_4 0 0 VDD VDD DOUT_4 sky130_fd_sc_hd__buf_2
xcell_5 VDD 0 VDD RWL0 RBL_5 FBVDD VDD 0 bitcell
xpre_5 PRE_N RBL_5 VDD 0 precharge
crbl_5 RBL_5 0 15f
xsa_5 RBL_5 VREF sae5 Q_5 QB_5 VDD 0 sense_amp
xout_5 Q_5 0 0 VDD VDD DOUT_5 sky130_fd_sc_hd__buf_2
xcell_6 VDD 0 VDD RWL0 RBL_6 FBVDD VDD 0 bitcell
xpre_6 PRE_N RBL_6 VDD 0 precharge
crbl_6 RBL_6 0 15f
xsa_6 RBL_6 VREF sae6 Q_6 QB_6 VDD 0 sense_amp
xout_6 Q_6 0 0 VDD VDD DOUT_6 sky130_fd_sc_hd__buf_2
xcell_7 VDD 0 VDD RWL0 RBL_7 FBVDD VDD 0 bitcell
xpre_7 PRE_N RBL_7 VDD 0 precharge
crbl_7 RBL_7 0 15f
xsa_7 RBL_7 VREF sae7 Q_7 QB_7 VDD 0 sense_amp
xout_7 Q_7 0 0 VDD VDD DOUT_7 sky130_fd_sc_hd__buf_2
xcell_8 VDD 0 VDD RWL0 RBL_8 FBVDD VDD 0 bitcell
xpre_8 PRE_N RBL_8 VDD 0 precharge
crbl_8 RBL_8 0 15f
xsa_8 RBL_8 VREF sae8 Q_8 QB_8 VDD 0 sense_amp
xout_8 Q_8 0 0 VDD VDD DOUT_8 sky130_fd_sc_hd__buf_2
xcell_9 VDD 0 VDD RWL0 RBL_9 FBVDD VDD 0 bitcell
xpre_9 PRE_N RBL_9 VDD 0 precharge
crbl_9 RBL_9 0 15f
xsa_9 RBL_9 VREF sae9 Q_9 QB_9 VDD 0 sense_amp
xout_9 Q_9 0 0 VDD VDD DOUT_9 sky130_fd_sc_hd__buf_2
xcell_10 VDD 0 VDD RWL0 RBL_10 FBVDD VDD 0 bitcell
xpre_10 PRE_N RBL_10 VDD 0 precharge
crbl_10 RBL_10 0 15f
xsa_10 RBL_10 VREF sae10 Q_10 QB_10 VDD 0 sense_amp
xout_10 Q_10 0 0 VDD VDD DOUT_10 sky130_fd_sc_hd__buf_2
xcell_11 VDD 0 VDD RWL0 RBL_11 FBVDD VDD 0 bitcell
xpre_11 PRE_N RBL_11 VDD 0 precharge
crbl_11 RBL_11 0 15f
xsa_11 RBL_11 VREF sae11 Q_11 QB_11 VDD 0 sense_amp
xout_11 Q_11 0 0 VDD VDD DOUT_11 sky130_fd_sc_hd__buf_2
xcell_12 VDD 0 VDD RWL0 RBL_12 FBVDD VDD 0 bitcell
xpre_12 PRE_N RBL_12 VDD 0 precharge
crbl_12 RBL_12 0 15f
xsa_12 RBL_12 VREF sae12 Q_12 QB_12 VDD 0 sense_amp
xout_12 Q_12 0 0 VDD VDD DOUT_12 sky130_fd_sc_hd__buf_2
xcell_13 VDD 0 VDD RWL0 RBL_13 FBVDD VDD 0 bitcell
xpre_13 PRE_N RBL_13 VDD 0 precharge
crbl_13 RBL_13 0 15f
xsa_13 RBL_13 VREF sae13 Q_13 QB_13 VDD 0 sense_amp
xout_13 Q_13 0 0 VDD VDD DOUT_13 sky130_fd_sc_hd__buf_2
xcell_14 VDD 0 VDD RWL0 RBL_14 FBVDD VDD 0 bitcell
xpre_14 PRE_N RBL_14 VDD 0 precharge
crbl_14 RBL_14 0 15f
xsa_14 RBL_14 VREF sae14 Q_14 QB_14 VDD 0 sense_amp
xout_14 Q_14 0 0 VDD VDD DOUT_14 sky130_fd_sc_hd__buf_2
xcell_15 VDD 0 VDD RWL0 RBL_15 FBVDD VDD 0 bitcell
xpre_15 PRE_N RBL_15 VDD 0 precharge
crbl_15 RBL_15 0 15f
xsa_15 RBL_15 VREF sae15 Q_15 QB_15 VDD 0 sense_amp
xout_15 Q_15 0 0 VDD VDD DOUT_15 sky130_fd_sc_hd__buf_2
xcell_rep VDD 0 VDD RWL0 RBL_rep FBVDD VDD 0 bitcell
xpre_rep PRE_N RBL_rep VDD 0 precharge
crbl_rep RBL_rep 0 15f
xsa_rep RBL_rep VREF sae_far Q_rep QB_rep VDD 0 sense_amp
xout_rep Q_rep 0 0 VDD VDD DOUT_rep sky130_fd_sc_hd__buf_2

* REFERENCE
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
* The ladder puts tap k at (64 + k)/96 of the supply, where VREF starts.
.ic v(VREF)={vdd*(64+ref_code)/96}
.ic v(xcell_0.sn)={vdd} v(xcell_0.fp)=0 v(xcell_1.sn)=0 v(xcell_1.fp)={vdd} v(xcell_2.sn)={vdd} v(xcell_2.fp)=0 v(xcell_3.sn)=0 v(xcell_3.fp)={vdd} v(xcell_4.sn)={vdd} v(xcell_4.fp)=0 v(xcell_5.sn)=0 v(xcell_5.fp)={vdd}
.ic v(xcell_6.sn)={vdd} v(xcell_6.fp)=0 v(xcell_7.sn)=0 v(xcell_7.fp)={vdd} v(xcell_8.sn)={vdd} v(xcell_8.fp)=0 v(xcell_9.sn)=0 v(xcell_9.fp)={vdd} v(xcell_10.sn)={vdd} v(xcell_10.fp)=0 v(xcell_11.sn)=0 v(xcell_11.fp)={vdd}
.ic v(xcell_12.sn)={vdd} v(xcell_12.fp)=0 v(xcell_13.sn)=0 v(xcell_13.fp)={vdd} v(xcell_14.sn)={vdd} v(xcell_14.fp)=0 v(xcell_15.sn)=0 v(xcell_15.fp)={vdd} v(xcell_rep.sn)=0 v(xcell_rep.fp)={vdd}

* STIMULUS
* One read of row 0 on the first edge.
vclk CLK_S 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk CLK_S CLK 200
vre RE_S 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {tclk-tedge} {10*tclk} 1)
rre RE_S RE 500
va0 A0_S 0 0
ra0 A0_S A0 500
va1 A1_S 0 0
ra1 A1_S A1 500
va2 A2_S 0 0
ra2 A2_S A2 500
va3 A3_S 0 0
ra3 A3_S A3 500
vwe WE_S 0 0
rwe WE_S WE 500
vsleep SLEEP_S 0 0
rsleep SLEEP_S SLEEP 500

* The run starts from the initial conditions, with no operating point: gmin stepping through the
* latches of the control took most of a run's time.
.tran 10p {1.8*tclk} uic
.save v(vdd) v(clk) v(sae) v(sae_far)

.control
run
.endc
.include measures/strobe.inc

.end
