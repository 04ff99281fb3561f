.subckt control CLK SLEEP WE RE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 RA0 RA1 RA2 RA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WEN WWL_EN WAL_EN RWL_EN PRE_N SAE LADDER_EN VDD VSS

* SLEEP AND CLOCK GATING
* SLEEP only changes while CLK is low, so a plain AND gives a clean gated clock
xawake SLEEP VSS VSS VDD VDD awake sky130_fd_sc_hd__inv_1
xladder SLEEP VSS VSS VDD VDD LADDER_EN sky130_fd_sc_hd__inv_2
* The six registers that start an access get a lightly loaded gate of their own
xaccess_clock_gate CLK awake VSS VSS VDD VDD access_clock sky130_fd_sc_hd__and2_2
xdata_clock_gate CLK awake VSS VSS VDD VDD data_clock sky130_fd_sc_hd__and2_2 $ 16 register clocks

* ADDRESS AND DATA REGISTERS
xaddress0 access_clock A0 VSS VSS VDD VDD RA0 sky130_fd_sc_hd__dfxtp_1
xaddress1 access_clock A1 VSS VSS VDD VDD RA1 sky130_fd_sc_hd__dfxtp_1
xaddress2 access_clock A2 VSS VSS VDD VDD RA2 sky130_fd_sc_hd__dfxtp_1
xaddress3 access_clock A3 VSS VSS VDD VDD RA3 sky130_fd_sc_hd__dfxtp_1
xdata0 data_clock DIN0 VSS VSS VDD VDD D0 sky130_fd_sc_hd__dfxtp_1
xdata1 data_clock DIN1 VSS VSS VDD VDD D1 sky130_fd_sc_hd__dfxtp_1
xdata2 data_clock DIN2 VSS VSS VDD VDD D2 sky130_fd_sc_hd__dfxtp_1
xdata3 data_clock DIN3 VSS VSS VDD VDD D3 sky130_fd_sc_hd__dfxtp_1
xdata4 data_clock DIN4 VSS VSS VDD VDD D4 sky130_fd_sc_hd__dfxtp_1
xdata5 data_clock DIN5 VSS VSS VDD VDD D5 sky130_fd_sc_hd__dfxtp_1
xdata6 data_clock DIN6 VSS VSS VDD VDD D6 sky130_fd_sc_hd__dfxtp_1
xdata7 data_clock DIN7 VSS VSS VDD VDD D7 sky130_fd_sc_hd__dfxtp_1
xdata8 data_clock DIN8 VSS VSS VDD VDD D8 sky130_fd_sc_hd__dfxtp_1
xdata9 data_clock DIN9 VSS VSS VDD VDD D9 sky130_fd_sc_hd__dfxtp_1
xdata10 data_clock DIN10 VSS VSS VDD VDD D10 sky130_fd_sc_hd__dfxtp_1
xdata11 data_clock DIN11 VSS VSS VDD VDD D11 sky130_fd_sc_hd__dfxtp_1
xdata12 data_clock DIN12 VSS VSS VDD VDD D12 sky130_fd_sc_hd__dfxtp_1
xdata13 data_clock DIN13 VSS VSS VDD VDD D13 sky130_fd_sc_hd__dfxtp_1
xdata14 data_clock DIN14 VSS VSS VDD VDD D14 sky130_fd_sc_hd__dfxtp_1
xdata15 data_clock DIN15 VSS VSS VDD VDD D15 sky130_fd_sc_hd__dfxtp_1

* ACCESS REGISTERS
* Each one is cleared at the end of its own pulse chain, and SLEEP holds both cleared
xwrite_register access_clock WE write_reset_n VSS VSS VDD VDD write_active sky130_fd_sc_hd__dfrtp_1
xread_register access_clock RE read_reset_n VSS VSS VDD VDD read_active sky130_fd_sc_hd__dfrtp_1
xwrite_reset write_done SLEEP VSS VSS VDD VDD write_reset_n sky130_fd_sc_hd__nor2_1
xread_reset sae_stop SLEEP VSS VSS VDD VDD read_reset_n sky130_fd_sc_hd__nor2_1

* WRITE PULSE CHAIN
* Stage counts hold the WAL_EN margins at ff_hot and ss_cold, where a dlygate4sd3_1
* takes about 0.27 ns, and end the write within 5 ns at ss_cold
xwrite_delay1 write_active VSS VSS VDD VDD write_delay1 sky130_fd_sc_hd__dlygate4sd3_1 $ 0.3 ns from WWL_EN to WAL_EN
xwrite_delay2 write_delay1 VSS VSS VDD VDD wal_start sky130_fd_sc_hd__clkdlybuf4s15_1 $ short trim stage
xassist_delay1 wal_start VSS VSS VDD VDD assist_delay1 sky130_fd_sc_hd__dlygate4sd3_1 $ WAL_EN high at least 1.5 ns
xassist_delay2 assist_delay1 VSS VSS VDD VDD assist_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xassist_delay3 assist_delay2 VSS VSS VDD VDD assist_delay3 sky130_fd_sc_hd__dlygate4sd3_1
xassist_delay4 assist_delay3 VSS VSS VDD VDD assist_delay4 sky130_fd_sc_hd__dlygate4sd3_1
xassist_delay5 assist_delay4 VSS VSS VDD VDD assist_delay5 sky130_fd_sc_hd__dlygate4sd3_1
xassist_delay6 assist_delay5 VSS VSS VDD VDD wal_stop sky130_fd_sc_hd__dlygate4sd3_1
* The chain is cut with write_active here, so that after the write it drains from
* three places at once and is idle again well inside a 10 ns cycle
xwal_stop_gate wal_stop write_active VSS VSS VDD VDD wal_stop_gated sky130_fd_sc_hd__and2_1
xrelease_delay1 wal_stop_gated VSS VSS VDD VDD release_delay1 sky130_fd_sc_hd__dlygate4sd3_1 $ WAL_EN falls 1.0 ns before WWL_EN
xrelease_delay2 release_delay1 VSS VSS VDD VDD release_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xrelease_delay3 release_delay2 VSS VSS VDD VDD release_delay3 sky130_fd_sc_hd__dlygate4sd3_1
xrelease_delay4 release_delay3 VSS VSS VDD VDD wwl_stop sky130_fd_sc_hd__dlygate4sd3_1
xenable_delay1 wwl_stop VSS VSS VDD VDD write_done sky130_fd_sc_hd__dlygate4sd3_1 $ WEN outlasts WWL_EN by 0.3 ns

* WRITE OUTPUTS
xwen write_active VSS VSS VDD VDD WEN sky130_fd_sc_hd__buf_4 $ 17 write drivers and 50 fF
xwwl_enable wwl_stop write_active VSS VSS VDD VDD WWL_EN sky130_fd_sc_hd__and2b_1
xwal_enable wal_stop wal_start VSS VSS VDD VDD WAL_EN sky130_fd_sc_hd__and2b_2 $ 16 NOR inputs and 30 fF

* READ PULSE CHAIN
* The strobe delay is the length of the strobe chain alone (3 stages, 1.1 ns at tt).
* Stages are added or removed there without touching anything else. clkdlybuf4s50_1
* tracks the row decoder across corners, while dlygate4sd3_1 is as fast at ss_cold
* as at ff_hot in the kit models and would strobe before the row has fallen.
xstrobe_delay1 read_active VSS VSS VDD VDD strobe_delay1 sky130_fd_sc_hd__clkdlybuf4s50_1
xstrobe_delay2 strobe_delay1 VSS VSS VDD VDD strobe_delay2 sky130_fd_sc_hd__clkdlybuf4s50_1
xstrobe_delay3 strobe_delay2 VSS VSS VDD VDD strobe sky130_fd_sc_hd__clkdlybuf4s50_1
xsense_delay1 strobe VSS VSS VDD VDD sense_delay1 sky130_fd_sc_hd__dlygate4sd3_1 $ SAE high about 1.5 ns
xsense_delay2 sense_delay1 VSS VSS VDD VDD sense_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xsense_delay3 sense_delay2 VSS VSS VDD VDD sense_delay3 sky130_fd_sc_hd__dlygate4sd3_1
xsense_delay4 sense_delay3 VSS VSS VDD VDD sae_stop sky130_fd_sc_hd__dlygate4sd3_1

* READ OUTPUTS
xpre_n read_active VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_2 $ 17 precharge gates and 50 fF
xrwl_enable strobe read_active VSS VSS VDD VDD RWL_EN sky130_fd_sc_hd__and2b_1
xsae_gate sae_stop strobe VSS VSS VDD VDD sae_pulse sky130_fd_sc_hd__and2b_1
xsae sae_pulse VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4 $ 17 StrongARM tails and 50 fF
.ends
