arbor-hold write, one column with its control, write decoder and write assist

.include ../spice/column.spice
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/write_assist.spice

.param tclk=20n
.param tedge=200p

* CIRCUIT
* The run starts in standby with row 5 holding 1 and FBVDD at its standby level. SLEEP falls at
* 15 ns, and the first access, on the first edge at least 80 ns later (100 ns), writes 0 into the
* row. Row 5 is then written 1, 0 over the 1, and 1 over the 0. The read side rests at its hold
* levels.
xctl CLK SLEEP VDD VDD WE RE A0 A1 A2 A3
+ D_IN 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 RA0 RA1 RA2 RA3
+ D DX0 DX1 DX2 DX3 DX4 DX5 DX6 DX7 DX8 DX9 DX10 DX11 DX12 DX13 DX14 DR
+ WEN WWL_EN WAL_EN RWL_EN PRE_N SAE LADDER_EN CLEAR_N FBVDD VDD 0 control
xwdec RA0 RA1 RA2 RA3 WWL_EN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD 0 row_decoder
xwal WAL_EN CLEAR_N WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15 VDD 0 write_assist
xcol WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ D WEN PRE_N SAE VDD Q FBVDD VDD 0 column
vdd VDD 0 {vdd}
xfb SLEEP FBVDD VDD 0 feedback_supply

* NO ASSIST
* A cell on the same word line with its assist line held low. Where the feedback can't trip, its
* node stays at the 0 that M1 leaves by itself.
xdrv_plain D WEN WBL_PLAIN VDD 0 write_driver
xcell_plain WWL5 0 WBL_PLAIN VDD VDD FBVDD VDD 0 bitcell
cwbl_plain WBL_PLAIN 0 8f

* ROW LOAD
* Row 5 carries 16 more cells, each written with the same data by a driver of its own, as in a
* word write, and the row wire of the array.
xrowdrv0 D WEN WBL_0 VDD 0 write_driver
xrowcell0 WWL5 WAL5 WBL_0 VDD VDD FBVDD VDD 0 bitcell
cwbl_0 WBL_0 0 8f
xrowdrv1 D WEN WBL_1 VDD 0 write_driver
xrowcell1 WWL5 WAL5 WBL_1 VDD VDD FBVDD VDD 0 bitcell
cwbl_1 WBL_1 0 8f
xrowdrv2 D WEN WBL_2 VDD 0 write_driver
xrowcell2 WWL5 WAL5 WBL_2 VDD VDD FBVDD VDD 0 bitcell
cwbl_2 WBL_2 0 8f
xrowdrv3 D WEN WBL_3 VDD 0 write_driver
xrowcell3 WWL5 WAL5 WBL_3 VDD VDD FBVDD VDD 0 bitcell
cwbl_3 WBL_3 0 8f
xrowdrv4 D WEN WBL_4 VDD 0 write_driver
xrowcell4 WWL5 WAL5 WBL_4 VDD VDD FBVDD VDD 0 bitcell
cwbl_4 WBL_4 0 8f
xrowdrv5 D WEN WBL_5 VDD 0 write_driver
xrowcell5 WWL5 WAL5 WBL_5 VDD VDD FBVDD VDD 0 bitcell
cwbl_5 WBL_5 0 8f
xrowdrv6 D WEN WBL_6 VDD 0 write_driver
xrowcell6 WWL5 WAL5 WBL_6 VDD VDD FBVDD VDD 0 bitcell
cwbl_6 WBL_6 0 8f
xrowdrv7 D WEN WBL_7 VDD 0 write_driver
xrowcell7 WWL5 WAL5 WBL_7 VDD VDD FBVDD VDD 0 bitcell
cwbl_7 WBL_7 0 8f
xrowdrv8 D WEN WBL_8 VDD 0 write_driver
xrowcell8 WWL5 WAL5 WBL_8 VDD VDD FBVDD VDD 0 bitcell
cwbl_8 WBL_8 0 8f
xrowdrv9 D WEN WBL_9 VDD 0 write_driver
xrowcell9 WWL5 WAL5 WBL_9 VDD VDD FBVDD VDD 0 bitcell
cwbl_9 WBL_9 0 8f
xrowdrv10 D WEN WBL_10 VDD 0 write_driver
xrowcell10 WWL5 WAL5 WBL_10 VDD VDD FBVDD VDD 0 bitcell
cwbl_10 WBL_10 0 8f
xrowdrv11 D WEN WBL_11 VDD 0 write_driver
xrowcell11 WWL5 WAL5 WBL_11 VDD VDD FBVDD VDD 0 bitcell
cwbl_11 WBL_11 0 8f
xrowdrv12 D WEN WBL_12 VDD 0 write_driver
xrowcell12 WWL5 WAL5 WBL_12 VDD VDD FBVDD VDD 0 bitcell
cwbl_12 WBL_12 0 8f
xrowdrv13 D WEN WBL_13 VDD 0 write_driver
xrowcell13 WWL5 WAL5 WBL_13 VDD VDD FBVDD VDD 0 bitcell
cwbl_13 WBL_13 0 8f
xrowdrv14 D WEN WBL_14 VDD 0 write_driver
xrowcell14 WWL5 WAL5 WBL_14 VDD VDD FBVDD VDD 0 bitcell
cwbl_14 WBL_14 0 8f
xrowdrv15 D WEN WBL_15 VDD 0 write_driver
xrowcell15 WWL5 WAL5 WBL_15 VDD VDD FBVDD VDD 0 bitcell
cwbl_15 WBL_15 0 8f
cwwl5 WWL5 0 10f
cwal5 WAL5 0 10f

* LOADS
xload Q 0 0 VDD VDD QOUT sky130_fd_sc_hd__buf_2

* STIMULUS
vclk CLK_S 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk CLK_S CLK 200
vsleep SLEEP_S 0 pwl(0 {vdd} 15n {vdd} {15n+tedge} 0)
rsleep SLEEP_S SLEEP 500
vwe WE_S 0 pwl(0 0 {4.5*tclk} 0 {4.5*tclk+tedge} {vdd} {8.5*tclk} {vdd} {8.5*tclk+tedge} 0)
rwe WE_S WE 500
vdin D_S 0 pwl(0 0 {5.5*tclk} 0 {5.5*tclk+tedge} {vdd} {6.5*tclk} {vdd} {6.5*tclk+tedge} 0
+ {7.5*tclk} 0 {7.5*tclk+tedge} {vdd})
rdin D_S D_IN 500
va0 A0_S 0 {vdd}
ra0 A0_S A0 500
va1 A1_S 0 0
ra1 A1_S A1 500
va2 A2_S 0 {vdd}
ra2 A2_S A2 500
va3 A3_S 0 0
ra3 A3_S A3 500
vre RE_S 0 0
rre RE_S RE 500

* STANDBY START
* FBVDD starts at the lowest standby level the feedback supply reaches with the whole array on
* it, from a DC check at each corner: 1.8 V less 0.49 V at tt, 1.98 V less 0.58 V (fs_hot, against
* 0.54 V at ff_hot) and 1.62 V less 0.67 V (sf_cold, against 0.64 V at ss_cold). The cold level rests
* on leakage below gmin's own current, so it is a floor rather than a level a sleep would reach.
.param fbvdd_sleep={vdd < 1.7 ? vdd-0.67 : vdd < 1.9 ? vdd-0.49 : vdd-0.58}
.ic v(sleep)={vdd} v(fbvdd)={fbvdd_sleep} v(clear_n)={vdd} v(xwal.wal_enb)={vdd}
.ic v(wwl0)={vdd} v(wwl1)={vdd} v(wwl2)={vdd} v(wwl3)={vdd} v(wwl4)={vdd} v(wwl5)={vdd}
+ v(wwl6)={vdd} v(wwl7)={vdd} v(wwl8)={vdd} v(wwl9)={vdd} v(wwl10)={vdd} v(wwl11)={vdd}
+ v(wwl12)={vdd} v(wwl13)={vdd} v(wwl14)={vdd} v(wwl15)={vdd}
.ic v(xcol.wbl)={vdd} v(wbl_plain)={vdd} v(wbl_0)={vdd} v(wbl_1)={vdd} v(wbl_2)={vdd} v(wbl_3)={vdd}
+ v(wbl_4)={vdd} v(wbl_5)={vdd} v(wbl_6)={vdd} v(wbl_7)={vdd} v(wbl_8)={vdd} v(wbl_9)={vdd}
+ v(wbl_10)={vdd} v(wbl_11)={vdd} v(wbl_12)={vdd} v(wbl_13)={vdd} v(wbl_14)={vdd} v(wbl_15)={vdd}

* Row 5 holds 1
.ic v(xcol.xcell5.sn)={vdd} v(xcol.xcell5.fp)=0 v(xcell_plain.sn)={vdd} v(xcell_plain.fp)=0
+ v(xrowcell0.sn)={vdd} v(xrowcell0.fp)=0 v(xrowcell1.sn)={vdd} v(xrowcell1.fp)=0
+ v(xrowcell2.sn)={vdd} v(xrowcell2.fp)=0 v(xrowcell3.sn)={vdd} v(xrowcell3.fp)=0
+ v(xrowcell4.sn)={vdd} v(xrowcell4.fp)=0 v(xrowcell5.sn)={vdd} v(xrowcell5.fp)=0
+ v(xrowcell6.sn)={vdd} v(xrowcell6.fp)=0 v(xrowcell7.sn)={vdd} v(xrowcell7.fp)=0
+ v(xrowcell8.sn)={vdd} v(xrowcell8.fp)=0 v(xrowcell9.sn)={vdd} v(xrowcell9.fp)=0
+ v(xrowcell10.sn)={vdd} v(xrowcell10.fp)=0 v(xrowcell11.sn)={vdd} v(xrowcell11.fp)=0
+ v(xrowcell12.sn)={vdd} v(xrowcell12.fp)=0 v(xrowcell13.sn)={vdd} v(xrowcell13.fp)=0
+ v(xrowcell14.sn)={vdd} v(xrowcell14.fp)=0 v(xrowcell15.sn)={vdd} v(xrowcell15.fp)=0

* The other rows of the column hold 0, their FP at FBVDD
.ic v(xcol.xcell0.fp)={fbvdd_sleep} v(xcol.xcell1.fp)={fbvdd_sleep} v(xcol.xcell2.fp)={fbvdd_sleep}
+ v(xcol.xcell3.fp)={fbvdd_sleep} v(xcol.xcell4.fp)={fbvdd_sleep} v(xcol.xcell6.fp)={fbvdd_sleep}
+ v(xcol.xcell7.fp)={fbvdd_sleep} v(xcol.xcell8.fp)={fbvdd_sleep} v(xcol.xcell9.fp)={fbvdd_sleep}
+ v(xcol.xcell10.fp)={fbvdd_sleep} v(xcol.xcell11.fp)={fbvdd_sleep} v(xcol.xcell12.fp)={fbvdd_sleep}
+ v(xcol.xcell13.fp)={fbvdd_sleep} v(xcol.xcell14.fp)={fbvdd_sleep} v(xcol.xcell15.fp)={fbvdd_sleep}

* The run starts from the initial conditions, with no operating point: gmin stepping through the
* latches of the control took most of a run's time.
.tran {tclk/200} {9.5*tclk} uic
.save v(clk) v(sleep) v(wwl5) v(wal5) v(xcol.xcell5.sn) v(xcol.xcell5.fp) v(xcell_plain.sn) v(fbvdd) v(vdd)

.control
run
.endc
.include measures/write.inc

.end
