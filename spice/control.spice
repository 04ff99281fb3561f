.subckt control CLK SLEEP RST_N READY WE RE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ CAL_WE CAL_RE CAL_ROW CAL_DATA RA0 RA1 RA2 RA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DR
+ WEN WWL_EN WAL_EN RWL_EN PRE_N SAE LADDER_EN CLEAR_N FBVDD VDD VSS

* SLEEP AND CLOCK GATING
* SLEEP only changes while CLK is low, so a plain AND gives a clean gated clock
xawake SLEEP VSS VSS VDD VDD awake sky130_fd_sc_hd__inv_1
xladder SLEEP VSS VSS VDD VDD LADDER_EN sky130_fd_sc_hd__inv_2
* The access flip-flops and the address latches get a lightly loaded gate of their own.
* An access under way keeps both gates high, so the latches stay shut past CLK falling: a
* write at ss_cold and sf_cold ends 12 to 14 ns after the edge.
xaccess_clock_gate CLK awake write_active read_active VSS VSS VDD VDD access_clock sky130_fd_sc_hd__a211o_2
xdata_clock_gate CLK awake write_active read_active VSS VSS VDD VDD data_clock sky130_fd_sc_hd__a211o_2 $ 17 latch gates

* PIN GATING
* The calibration logic owns the access while READY is low, and holds its own lines at 0 once
* READY is high.
xwrite_request WE READY CAL_WE VSS VSS VDD VDD write_request sky130_fd_sc_hd__a21o_1 $ one flop input each
xread_request RE READY CAL_RE VSS VSS VDD VDD read_request sky130_fd_sc_hd__a21o_1
xrow0 A0 READY CAL_ROW VSS VSS VDD VDD row0 sky130_fd_sc_hd__a21o_1 $ one latch input each, as the data bits
xrow1 A1 READY VSS VSS VDD VDD row1 sky130_fd_sc_hd__and2_1
xrow2 A2 READY VSS VSS VDD VDD row2 sky130_fd_sc_hd__and2_1
xrow3 A3 READY VSS VSS VDD VDD row3 sky130_fd_sc_hd__and2_1
xbit0 DIN0 READY CAL_DATA VSS VSS VDD VDD bit0 sky130_fd_sc_hd__a21o_1
xbit1 DIN1 READY CAL_DATA VSS VSS VDD VDD bit1 sky130_fd_sc_hd__a21o_1
xbit2 DIN2 READY CAL_DATA VSS VSS VDD VDD bit2 sky130_fd_sc_hd__a21o_1
xbit3 DIN3 READY CAL_DATA VSS VSS VDD VDD bit3 sky130_fd_sc_hd__a21o_1
xbit4 DIN4 READY CAL_DATA VSS VSS VDD VDD bit4 sky130_fd_sc_hd__a21o_1
xbit5 DIN5 READY CAL_DATA VSS VSS VDD VDD bit5 sky130_fd_sc_hd__a21o_1
xbit6 DIN6 READY CAL_DATA VSS VSS VDD VDD bit6 sky130_fd_sc_hd__a21o_1
xbit7 DIN7 READY CAL_DATA VSS VSS VDD VDD bit7 sky130_fd_sc_hd__a21o_1
xbit8 DIN8 READY CAL_DATA VSS VSS VDD VDD bit8 sky130_fd_sc_hd__a21o_1
xbit9 DIN9 READY CAL_DATA VSS VSS VDD VDD bit9 sky130_fd_sc_hd__a21o_1
xbit10 DIN10 READY CAL_DATA VSS VSS VDD VDD bit10 sky130_fd_sc_hd__a21o_1
xbit11 DIN11 READY CAL_DATA VSS VSS VDD VDD bit11 sky130_fd_sc_hd__a21o_1
xbit12 DIN12 READY CAL_DATA VSS VSS VDD VDD bit12 sky130_fd_sc_hd__a21o_1
xbit13 DIN13 READY CAL_DATA VSS VSS VDD VDD bit13 sky130_fd_sc_hd__a21o_1
xbit14 DIN14 READY CAL_DATA VSS VSS VDD VDD bit14 sky130_fd_sc_hd__a21o_1
xbit15 DIN15 READY CAL_DATA VSS VSS VDD VDD bit15 sky130_fd_sc_hd__a21o_1

* ADDRESS AND DATA REGISTERS
* Latches, open while CLK is low and no access is under way. The rows and the write data are
* used only until the access ends, so they do the work of flip-flops.
xaddress0 row0 access_clock VSS VSS VDD VDD RA0 sky130_fd_sc_hd__dlxtn_1
xaddress1 row1 access_clock VSS VSS VDD VDD RA1 sky130_fd_sc_hd__dlxtn_1
xaddress2 row2 access_clock VSS VSS VDD VDD RA2 sky130_fd_sc_hd__dlxtn_1
xaddress3 row3 access_clock VSS VSS VDD VDD RA3 sky130_fd_sc_hd__dlxtn_1
xdata0 bit0 data_clock VSS VSS VDD VDD D0 sky130_fd_sc_hd__dlxtn_1
xdata1 bit1 data_clock VSS VSS VDD VDD D1 sky130_fd_sc_hd__dlxtn_1
xdata2 bit2 data_clock VSS VSS VDD VDD D2 sky130_fd_sc_hd__dlxtn_1
xdata3 bit3 data_clock VSS VSS VDD VDD D3 sky130_fd_sc_hd__dlxtn_1
xdata4 bit4 data_clock VSS VSS VDD VDD D4 sky130_fd_sc_hd__dlxtn_1
xdata5 bit5 data_clock VSS VSS VDD VDD D5 sky130_fd_sc_hd__dlxtn_1
xdata6 bit6 data_clock VSS VSS VDD VDD D6 sky130_fd_sc_hd__dlxtn_1
xdata7 bit7 data_clock VSS VSS VDD VDD D7 sky130_fd_sc_hd__dlxtn_1
xdata8 bit8 data_clock VSS VSS VDD VDD D8 sky130_fd_sc_hd__dlxtn_1
xdata9 bit9 data_clock VSS VSS VDD VDD D9 sky130_fd_sc_hd__dlxtn_1
xdata10 bit10 data_clock VSS VSS VDD VDD D10 sky130_fd_sc_hd__dlxtn_1
xdata11 bit11 data_clock VSS VSS VDD VDD D11 sky130_fd_sc_hd__dlxtn_1
xdata12 bit12 data_clock VSS VSS VDD VDD D12 sky130_fd_sc_hd__dlxtn_1
xdata13 bit13 data_clock VSS VSS VDD VDD D13 sky130_fd_sc_hd__dlxtn_1
xdata14 bit14 data_clock VSS VSS VDD VDD D14 sky130_fd_sc_hd__dlxtn_1
xdata15 bit15 data_clock VSS VSS VDD VDD D15 sky130_fd_sc_hd__dlxtn_1
xdata_replica CAL_DATA data_clock VSS VSS VDD VDD DR sky130_fd_sc_hd__dlxtn_1 $ holds the replica bit past CLK falling, as the others

* ACCESS REGISTERS
* Each one is cleared at the end of its own pulse chain, and SLEEP or RST_N low holds both cleared
xwrite_register access_clock write_request write_reset_n VSS VSS VDD VDD write_active sky130_fd_sc_hd__dfrtp_1
xread_register access_clock read_request read_reset_n VSS VSS VDD VDD read_active sky130_fd_sc_hd__dfrtp_1
xwrite_reset write_done SLEEP RST_N VSS VSS VDD VDD write_reset_n sky130_fd_sc_hd__nor3b_1 $ one reset pin each
xread_reset sae_stop SLEEP RST_N VSS VSS VDD VDD read_reset_n sky130_fd_sc_hd__nor3b_1

* ARRAY CLEAR
xclear RST_N VSS VSS VDD VDD CLEAR_N sky130_fd_sc_hd__buf_2 $ 16 row pull-ups, the hold switch and the enable gate, about 40 fF with the wire

* WRITE PULSE CHAIN
xwrite_delay1 write_active VSS VSS VDD VDD write_delay1 sky130_fd_sc_hd__dlygate4sd3_1 $ 0.3 ns from WWL_EN to WAL_EN
xwrite_delay2 write_delay1 VSS VSS VDD VDD wal_start sky130_fd_sc_hd__clkdlybuf4s15_1 $ short trim stage

* WAL_EN ends when a copy of the cell's inverter, written 0 from wal_start, has lifted its FP
* against ten times the gate of M5. A cell's FP rises within 0.5 ns at tt but takes about 3 ns at
* ss_cold and 4 ns at sf_cold, which no chain of kit cells follows. The copy idles holding 1 with
* its FP held low, and its M3 sits on FBVDD as the cells' do, because that lvt pfet with its gate
* at its source leaks about 1.4 uA at ff_hot.
xreplica_bitline wal_start VSS VSS VDD VDD replica_bitline sky130_fd_sc_hd__inv_1
XMR1 replica_sn VSS replica_bitline VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1.4 nf=2 ad=0.203 as=0.406 pd=1.98 ps=3.96 $ as M1
XMR3 replica_fp replica_sn FBVDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as M3
XMR4 replica_fp replica_sn wal_start VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as M4
XMR5 replica_sn replica_fp VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as M5
XMRL VSS replica_fp VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ pulse at least twice FP's rise at ss_cold and sf_cold
XMRR replica_fp replica_bitline VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears the copy within 2 ns after a write
xreplica_sense replica_fp VSS VSS VDD VDD wal_stop sky130_fd_sc_hd__buf_1

* WWL_EN ends once an M4 has pulled six gates of M5 down from VDD, which follows FP's fall across
* corners, where dlygate4sd3_1 is fastest at ss_cold and slowest at sf_cold. The chain is cut with
* write_active here, so that after the write it drains from three places at once and is idle again
* well inside a 10 ns cycle.
xwal_stop_gate wal_stop write_active VSS VSS VDD VDD wal_stop_gated sky130_fd_sc_hd__and2_1
XMG1 release wal_stop_gated VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges between writes
XMG4 release wal_stop_gated VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as M4
XMGL VSS release VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ gap at least twice FP's fall at ss_cold and sf_cold, with the clear gate in the WAL path
xrelease_sense release VSS VSS VDD VDD wwl_stop sky130_fd_sc_hd__inv_1
xenable_delay1 wwl_stop VSS VSS VDD VDD write_done sky130_fd_sc_hd__dlygate4sd3_1 $ WEN outlasts WWL_EN by 0.3 ns

* WRITE OUTPUTS
xwen write_active VSS VSS VDD VDD WEN sky130_fd_sc_hd__buf_4 $ 17 write drivers and 50 fF
xwwl_enable wwl_stop write_active VSS VSS VDD VDD WWL_EN sky130_fd_sc_hd__and2b_1
xwal_enable wal_stop wal_start VSS VSS VDD VDD WAL_EN sky130_fd_sc_hd__and2b_2 $ the row drivers' inverter and 30 fF

* READ PULSE CHAIN
* The strobe delay is the length of the strobe chain alone (3 stages, the row low 0.5 to
* 1.3 ns before SAE). Stages are added or removed there without touching anything else.
* clkdlybuf4s50_1 tracks the row decoder across corners, while dlygate4sd3_1 is as fast at
* ss_cold as at ff_hot in the kit models and would strobe before the row has fallen. A late
* strobe is no safer: the longer the row is low, the further the unselected 1s of a column
* that reads 1 pull their own rows down, and with them the bitline of a 0 in another column.
xstrobe_delay1 read_active VSS VSS VDD VDD strobe_delay1 sky130_fd_sc_hd__clkdlybuf4s50_1
xstrobe_delay2 strobe_delay1 VSS VSS VDD VDD strobe_delay2 sky130_fd_sc_hd__clkdlybuf4s50_1
xstrobe_delay3 strobe_delay2 VSS VSS VDD VDD strobe sky130_fd_sc_hd__clkdlybuf4s15_1 $ trim stage, a full one left a 0 at sf_cold read as 1
xsense_delay1 strobe VSS VSS VDD VDD sense_delay1 sky130_fd_sc_hd__dlygate4sd3_1 $ SAE high about 1.5 ns
xsense_delay2 sense_delay1 VSS VSS VDD VDD sense_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xsense_delay3 sense_delay2 VSS VSS VDD VDD sense_delay3 sky130_fd_sc_hd__dlygate4sd3_1
xsense_delay4 sense_delay3 VSS VSS VDD VDD sae_stop sky130_fd_sc_hd__dlygate4sd3_1

* READ OUTPUTS
xpre_n read_active VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_2 $ 17 precharge gates and 50 fF
xrwl_enable strobe read_active VSS VSS VDD VDD RWL_EN sky130_fd_sc_hd__and2b_1
xsae_gate sae_stop strobe VSS VSS VDD VDD sae_pulse_n sky130_fd_sc_hd__nand2b_1
* SAE must reach the replica column, at the far end of the wire, within 0.25 ns from 10% to 90%
* at sf_cold. Two devices do it where a kit buf_16 would add 44 instances.
XMsae_up SAE sae_pulse_n VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 0.18 ns edge into 17 amplifiers and the wire at sf_cold; hvt for standby leakage
XMsae_down SAE sae_pulse_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ the fall only ends the decision
.ends
