arbor-hold model parameters, control and read decoder to precharge off, RWL and SAE

.include ../../spice/control.spice
.include ../../spice/row_decoder.spice

.param tclk=10n
.param tedge=200p

* CIRCUIT
* Reads of row 3. RWL3 carries 17 cells holding 1, PRE_N 17 precharge devices and SAE 17
* amplifiers with the wire along the column bottoms lumped (about 10 fF and 70 Ohm).
xctl CLK 0 VDD VDD 0 RE VDD VDD 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 RA0 RA1 RA2 RA3
+ DX0 DX1 DX2 DX3 DX4 DX5 DX6 DX7 DX8 DX9 DX10 DX11 DX12 DX13 DX14 DX15 DR
+ WEN WWL_EN WAL_EN RWL_EN PRE_N SAE LADDER_EN CLEAR_N VDD VDD 0 control
xrdec RA0 RA1 RA2 RA3 RWL_EN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD 0 row_decoder
vdd VDD 0 {vdd}
* The amplifiers decide a 1 at each strobe, from fixed inputs.
vrbl RBLB 0 {vdd*0.7}
vvref VREFB 0 {vdd*83/96}
crwl3 RWL3 0 10f
rsae SAE SAE_FAR 70
csae SAE_FAR 0 10f
xc0 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc1 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc2 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc3 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc4 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc5 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc6 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc7 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc8 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc9 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc10 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc11 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc12 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc13 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc14 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc15 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xc16 VDD 0 VDD RWL3 VDD VDD VDD 0 bitcell
xp0 PRE_N VDD VDD 0 precharge
xp1 PRE_N VDD VDD 0 precharge
xp2 PRE_N VDD VDD 0 precharge
xp3 PRE_N VDD VDD 0 precharge
xp4 PRE_N VDD VDD 0 precharge
xp5 PRE_N VDD VDD 0 precharge
xp6 PRE_N VDD VDD 0 precharge
xp7 PRE_N VDD VDD 0 precharge
xp8 PRE_N VDD VDD 0 precharge
xp9 PRE_N VDD VDD 0 precharge
xp10 PRE_N VDD VDD 0 precharge
xp11 PRE_N VDD VDD 0 precharge
xp12 PRE_N VDD VDD 0 precharge
xp13 PRE_N VDD VDD 0 precharge
xp14 PRE_N VDD VDD 0 precharge
xp15 PRE_N VDD VDD 0 precharge
xp16 PRE_N VDD VDD 0 precharge
xa0 RBLB VREFB SAE Q0 QB0 VDD 0 sense_amp
xa1 RBLB VREFB SAE Q1 QB1 VDD 0 sense_amp
xa2 RBLB VREFB SAE Q2 QB2 VDD 0 sense_amp
xa3 RBLB VREFB SAE Q3 QB3 VDD 0 sense_amp
xa4 RBLB VREFB SAE Q4 QB4 VDD 0 sense_amp
xa5 RBLB VREFB SAE Q5 QB5 VDD 0 sense_amp
xa6 RBLB VREFB SAE Q6 QB6 VDD 0 sense_amp
xa7 RBLB VREFB SAE Q7 QB7 VDD 0 sense_amp
xa8 RBLB VREFB SAE Q8 QB8 VDD 0 sense_amp
xa9 RBLB VREFB SAE Q9 QB9 VDD 0 sense_amp
xa10 RBLB VREFB SAE Q10 QB10 VDD 0 sense_amp
xa11 RBLB VREFB SAE Q11 QB11 VDD 0 sense_amp
xa12 RBLB VREFB SAE Q12 QB12 VDD 0 sense_amp
xa13 RBLB VREFB SAE Q13 QB13 VDD 0 sense_amp
xa14 RBLB VREFB SAE Q14 QB14 VDD 0 sense_amp
xa15 RBLB VREFB SAE Q15 QB15 VDD 0 sense_amp
xa16 RBLB VREFB SAE_FAR Q16 QB16 VDD 0 sense_amp

* STIMULUS
* Row 3 is 0011. One read, at the second edge.
vclk CLK_S 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk CLK_S CLK 200
vre RE_S 0 pulse(0 {vdd} {1.5*tclk} {tedge} {tedge} {tclk} {10*tclk} 1)
rre RE_S RE 500
.ic v(xc0.sn)={vdd} v(xc1.sn)={vdd} v(xc2.sn)={vdd} v(xc3.sn)={vdd} v(xc4.sn)={vdd} v(xc5.sn)={vdd} v(xc6.sn)={vdd} v(xc7.sn)={vdd} v(xc8.sn)={vdd}
.ic v(xc9.sn)={vdd} v(xc10.sn)={vdd} v(xc11.sn)={vdd} v(xc12.sn)={vdd} v(xc13.sn)={vdd} v(xc14.sn)={vdd} v(xc15.sn)={vdd} v(xc16.sn)={vdd}

.tran {tclk/200} {2.6*tclk} uic
.save v(vdd) v(clk) v(pre_n) v(rwl3) v(sae_far)

.control
run
.endc
.include measures/control.inc

.end
