arbor-hold read access, clock to output through the control, read decoder and column

.include ../spice/column.spice
.include ../spice/control.spice
.include ../spice/row_decoder.spice

.param tclk=20n
.param tedge=200p
.param ref_code=8

* CIRCUIT
* Every cell holds 1 but row 7. Unselected 1s feed the bitline from their word lines once it falls.
xctl CLK SLEEP WE RE A0 A1 A2 A3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RA0 RA1 RA2 RA3
+ DX0 DX1 DX2 DX3 DX4 DX5 DX6 DX7 DX8 DX9 DX10 DX11 DX12 DX13 DX14 DX15
+ WEN WWL_EN WAL_EN RWL_EN PRE_N SAE LADDER_EN VDD 0 control
xrdec RA0 RA1 RA2 RA3 RWL_EN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD 0 row_decoder
xcol VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD WEN PRE_N SAE VREF Q FBVDD VDD 0 column
vdd VDD 0 {vdd}
xfb SLEEP FBVDD VDD 0 feedback_supply

* OUTPUT
* The macro's output buffer, loaded by a kit inverter.
xout Q 0 0 VDD VDD DOUT sky130_fd_sc_hd__buf_2
xnext DOUT 0 0 VDD VDD DOUT_N sky130_fd_sc_hd__inv_1

* ROW LOAD
* Rows 3 and 7 carry 16 more cells holding 1, each on a bitline of its own with its precharge.
xload3_0 VDD 0 VDD RWL3 RBL3_0 FBVDD VDD 0 bitcell
xpre3_0 PRE_N RBL3_0 VDD 0 precharge
crbl3_0 RBL3_0 0 12f
xload3_1 VDD 0 VDD RWL3 RBL3_1 FBVDD VDD 0 bitcell
xpre3_1 PRE_N RBL3_1 VDD 0 precharge
crbl3_1 RBL3_1 0 12f
xload3_2 VDD 0 VDD RWL3 RBL3_2 FBVDD VDD 0 bitcell
xpre3_2 PRE_N RBL3_2 VDD 0 precharge
crbl3_2 RBL3_2 0 12f
xload3_3 VDD 0 VDD RWL3 RBL3_3 FBVDD VDD 0 bitcell
xpre3_3 PRE_N RBL3_3 VDD 0 precharge
crbl3_3 RBL3_3 0 12f
xload3_4 VDD 0 VDD RWL3 RBL3_4 FBVDD VDD 0 bitcell
xpre3_4 PRE_N RBL3_4 VDD 0 precharge
crbl3_4 RBL3_4 0 12f
xload3_5 VDD 0 VDD RWL3 RBL3_5 FBVDD VDD 0 bitcell
xpre3_5 PRE_N RBL3_5 VDD 0 precharge
crbl3_5 RBL3_5 0 12f
xload3_6 VDD 0 VDD RWL3 RBL3_6 FBVDD VDD 0 bitcell
xpre3_6 PRE_N RBL3_6 VDD 0 precharge
crbl3_6 RBL3_6 0 12f
xload3_7 VDD 0 VDD RWL3 RBL3_7 FBVDD VDD 0 bitcell
xpre3_7 PRE_N RBL3_7 VDD 0 precharge
crbl3_7 RBL3_7 0 12f
xload3_8 VDD 0 VDD RWL3 RBL3_8 FBVDD VDD 0 bitcell
xpre3_8 PRE_N RBL3_8 VDD 0 precharge
crbl3_8 RBL3_8 0 12f
xload3_9 VDD 0 VDD RWL3 RBL3_9 FBVDD VDD 0 bitcell
xpre3_9 PRE_N RBL3_9 VDD 0 precharge
crbl3_9 RBL3_9 0 12f
xload3_10 VDD 0 VDD RWL3 RBL3_10 FBVDD VDD 0 bitcell
xpre3_10 PRE_N RBL3_10 VDD 0 precharge
crbl3_10 RBL3_10 0 12f
xload3_11 VDD 0 VDD RWL3 RBL3_11 FBVDD VDD 0 bitcell
xpre3_11 PRE_N RBL3_11 VDD 0 precharge
crbl3_11 RBL3_11 0 12f
xload3_12 VDD 0 VDD RWL3 RBL3_12 FBVDD VDD 0 bitcell
xpre3_12 PRE_N RBL3_12 VDD 0 precharge
crbl3_12 RBL3_12 0 12f
xload3_13 VDD 0 VDD RWL3 RBL3_13 FBVDD VDD 0 bitcell
xpre3_13 PRE_N RBL3_13 VDD 0 precharge
crbl3_13 RBL3_13 0 12f
xload3_14 VDD 0 VDD RWL3 RBL3_14 FBVDD VDD 0 bitcell
xpre3_14 PRE_N RBL3_14 VDD 0 precharge
crbl3_14 RBL3_14 0 12f
xload3_15 VDD 0 VDD RWL3 RBL3_15 FBVDD VDD 0 bitcell
xpre3_15 PRE_N RBL3_15 VDD 0 precharge
crbl3_15 RBL3_15 0 12f
xload7_0 VDD 0 VDD RWL7 RBL7_0 FBVDD VDD 0 bitcell
xpre7_0 PRE_N RBL7_0 VDD 0 precharge
crbl7_0 RBL7_0 0 12f
xload7_1 VDD 0 VDD RWL7 RBL7_1 FBVDD VDD 0 bitcell
xpre7_1 PRE_N RBL7_1 VDD 0 precharge
crbl7_1 RBL7_1 0 12f
xload7_2 VDD 0 VDD RWL7 RBL7_2 FBVDD VDD 0 bitcell
xpre7_2 PRE_N RBL7_2 VDD 0 precharge
crbl7_2 RBL7_2 0 12f
xload7_3 VDD 0 VDD RWL7 RBL7_3 FBVDD VDD 0 bitcell
xpre7_3 PRE_N RBL7_3 VDD 0 precharge
crbl7_3 RBL7_3 0 12f
xload7_4 VDD 0 VDD RWL7 RBL7_4 FBVDD VDD 0 bitcell
xpre7_4 PRE_N RBL7_4 VDD 0 precharge
crbl7_4 RBL7_4 0 12f
xload7_5 VDD 0 VDD RWL7 RBL7_5 FBVDD VDD 0 bitcell
xpre7_5 PRE_N RBL7_5 VDD 0 precharge
crbl7_5 RBL7_5 0 12f
xload7_6 VDD 0 VDD RWL7 RBL7_6 FBVDD VDD 0 bitcell
xpre7_6 PRE_N RBL7_6 VDD 0 precharge
crbl7_6 RBL7_6 0 12f
xload7_7 VDD 0 VDD RWL7 RBL7_7 FBVDD VDD 0 bitcell
xpre7_7 PRE_N RBL7_7 VDD 0 precharge
crbl7_7 RBL7_7 0 12f
xload7_8 VDD 0 VDD RWL7 RBL7_8 FBVDD VDD 0 bitcell
xpre7_8 PRE_N RBL7_8 VDD 0 precharge
crbl7_8 RBL7_8 0 12f
xload7_9 VDD 0 VDD RWL7 RBL7_9 FBVDD VDD 0 bitcell
xpre7_9 PRE_N RBL7_9 VDD 0 precharge
crbl7_9 RBL7_9 0 12f
xload7_10 VDD 0 VDD RWL7 RBL7_10 FBVDD VDD 0 bitcell
xpre7_10 PRE_N RBL7_10 VDD 0 precharge
crbl7_10 RBL7_10 0 12f
xload7_11 VDD 0 VDD RWL7 RBL7_11 FBVDD VDD 0 bitcell
xpre7_11 PRE_N RBL7_11 VDD 0 precharge
crbl7_11 RBL7_11 0 12f
xload7_12 VDD 0 VDD RWL7 RBL7_12 FBVDD VDD 0 bitcell
xpre7_12 PRE_N RBL7_12 VDD 0 precharge
crbl7_12 RBL7_12 0 12f
xload7_13 VDD 0 VDD RWL7 RBL7_13 FBVDD VDD 0 bitcell
xpre7_13 PRE_N RBL7_13 VDD 0 precharge
crbl7_13 RBL7_13 0 12f
xload7_14 VDD 0 VDD RWL7 RBL7_14 FBVDD VDD 0 bitcell
xpre7_14 PRE_N RBL7_14 VDD 0 precharge
crbl7_14 RBL7_14 0 12f
xload7_15 VDD 0 VDD RWL7 RBL7_15 FBVDD VDD 0 bitcell
xpre7_15 PRE_N RBL7_15 VDD 0 precharge
crbl7_15 RBL7_15 0 12f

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
.ic v(xcol.xcell0.sn)={vdd} v(xcol.xcell0.fp)=0 v(xcol.xcell1.sn)={vdd} v(xcol.xcell1.fp)=0 v(xcol.xcell2.sn)={vdd} v(xcol.xcell2.fp)=0 v(xcol.xcell3.sn)={vdd} v(xcol.xcell3.fp)=0 v(xcol.xcell4.sn)={vdd} v(xcol.xcell4.fp)=0 v(xcol.xcell5.sn)={vdd} v(xcol.xcell5.fp)=0 v(xcol.xcell6.sn)={vdd} v(xcol.xcell6.fp)=0 v(xcol.xcell8.sn)={vdd} v(xcol.xcell8.fp)=0 v(xcol.xcell9.sn)={vdd} v(xcol.xcell9.fp)=0 v(xcol.xcell10.sn)={vdd} v(xcol.xcell10.fp)=0 v(xcol.xcell11.sn)={vdd} v(xcol.xcell11.fp)=0 v(xcol.xcell12.sn)={vdd} v(xcol.xcell12.fp)=0 v(xcol.xcell13.sn)={vdd} v(xcol.xcell13.fp)=0 v(xcol.xcell14.sn)={vdd} v(xcol.xcell14.fp)=0 v(xcol.xcell15.sn)={vdd} v(xcol.xcell15.fp)=0
.ic v(xcol.xcell7.sn)=0 v(xcol.xcell7.fp)={vdd}
.ic v(xload3_0.sn)={vdd} v(xload3_0.fp)=0 v(xload3_1.sn)={vdd} v(xload3_1.fp)=0 v(xload3_2.sn)={vdd} v(xload3_2.fp)=0 v(xload3_3.sn)={vdd} v(xload3_3.fp)=0 v(xload3_4.sn)={vdd} v(xload3_4.fp)=0 v(xload3_5.sn)={vdd} v(xload3_5.fp)=0 v(xload3_6.sn)={vdd} v(xload3_6.fp)=0 v(xload3_7.sn)={vdd} v(xload3_7.fp)=0 v(xload3_8.sn)={vdd} v(xload3_8.fp)=0 v(xload3_9.sn)={vdd} v(xload3_9.fp)=0 v(xload3_10.sn)={vdd} v(xload3_10.fp)=0 v(xload3_11.sn)={vdd} v(xload3_11.fp)=0 v(xload3_12.sn)={vdd} v(xload3_12.fp)=0 v(xload3_13.sn)={vdd} v(xload3_13.fp)=0 v(xload3_14.sn)={vdd} v(xload3_14.fp)=0 v(xload3_15.sn)={vdd} v(xload3_15.fp)=0 v(xload7_0.sn)={vdd} v(xload7_0.fp)=0 v(xload7_1.sn)={vdd} v(xload7_1.fp)=0 v(xload7_2.sn)={vdd} v(xload7_2.fp)=0 v(xload7_3.sn)={vdd} v(xload7_3.fp)=0 v(xload7_4.sn)={vdd} v(xload7_4.fp)=0 v(xload7_5.sn)={vdd} v(xload7_5.fp)=0 v(xload7_6.sn)={vdd} v(xload7_6.fp)=0 v(xload7_7.sn)={vdd} v(xload7_7.fp)=0 v(xload7_8.sn)={vdd} v(xload7_8.fp)=0 v(xload7_9.sn)={vdd} v(xload7_9.fp)=0 v(xload7_10.sn)={vdd} v(xload7_10.fp)=0 v(xload7_11.sn)={vdd} v(xload7_11.fp)=0 v(xload7_12.sn)={vdd} v(xload7_12.fp)=0 v(xload7_13.sn)={vdd} v(xload7_13.fp)=0 v(xload7_14.sn)={vdd} v(xload7_14.fp)=0 v(xload7_15.sn)={vdd} v(xload7_15.fp)=0

* STIMULUS
* Reads of row 7 (0), row 3 (1), row 7 (0) in cycles 1 to 3.
vclk CLK_S 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk CLK_S CLK 200
vre RE_S 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {3*tclk-tedge} {10*tclk} 1)
rre RE_S RE 500
* Row 7 is 0111 and row 3 is 0011, so only A2 moves.
va2 A2_S 0 pulse({vdd} 0 {1.5*tclk} {tedge} {tedge} {tclk-tedge} {10*tclk} 1)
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
.tran {tclk/200} {4*tclk} uic
.save v(vdd) v(clk) v(dout) v(q) v(xcol.rbl) v(vref) v(sae)

.control
run
let half = v(vdd)[0]/2

* ACCESS
* Clock edge to DOUT at half the supply, for the 1 in cycle 2 and the 0 in cycle 3.
meas tran clk2 when v(clk)=$&half rise=2
meas tran clk3 when v(clk)=$&half rise=3
meas tran dout_rise when v(dout)=$&half rise=1 td=$&clk2
meas tran dout_fall when v(dout)=$&half fall=1 td=$&clk3
let access1_ns = (dout_rise - clk2)*1e9
let access0_ns = (dout_fall - clk3)*1e9
let access_ns = access1_ns
if access0_ns > access1_ns
  let access_ns = access0_ns
end
print access1_ns
print access0_ns
print access_ns

* BITLINE AT THE STROBE
meas tran sae2 when v(sae)=$&half rise=2
meas tran rbl_one_v find v(xcol.rbl) at=$&sae2
meas tran vref_v find v(vref) at=$&sae2
quit
.endc

.end
