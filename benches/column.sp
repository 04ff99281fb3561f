arbor-hold column, each cell written and read both ways through its own periphery

.include ../spice/column.spice

.param tclk=20n
.param tedge=200p
.param ref_code=8

* COLUMN
* FBVDD is fed as the awake feedback supply feeds it, from VDD through the header's on-resistance
* (91 Ohm at tt, 125 Ohm at ss_cold, from a DC run of its 80/0.35 pfet). The MIM capacitor stands
* for the FBVDD wire of the other 16 columns, 86 fF each in the extracted column. VREF sits at the
* ladder's level for the bypass code, behind the selector's resistance and the macro's MIM
* decoupling.
xcol WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D WEN PRE_N SAE VREF Q FBVDD VDD 0 column
vdd VDD 0 {vdd}
vfb FBVDD_S 0 {vdd}
rfb FBVDD_S FBVDD 125
xcfb FBVDD 0 sky130_fd_pr__cap_mim_m3_1 W=26 L=26
xload Q 0 0 VDD VDD QOUT sky130_fd_sc_hd__buf_2
vref VREF_S 0 {vdd*(64+ref_code)/96}
rref VREF_S VREF 2k
xcref VREF 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* PATTERN
* Cycles 1 to 16 write cell k with k mod 2 and cycles 17 to 32 read it back. Cycle 33 is idle,
* so the same data source gives the inverse in the writes of cycles 34 to 49 and the reads of
* cycles 50 to 65. The data changes 5 ns before each edge.
vd D_S 0 pulse(0 {vdd} {2*tclk-5n} {tedge} {tedge} {tclk-tedge} {2*tclk})
rd D_S D 500
vwen0 WEN_A 0 pulse(0 {vdd} {tclk+0.3n} {tedge} {tedge} 15n {tclk} 16)
vwen1 WEN_S WEN_A pulse(0 {vdd} {34*tclk+0.3n} {tedge} {tedge} 15n {tclk} 16)
rwen WEN_S WEN 300

* READ TIMING
* In every cycle precharge ends at the edge, the row falls 1 ns later and SAE rises 2 ns after
* that, with the row. Precharge returns half a nanosecond after SAE.
vpre PRE_S 0 pulse(0 {vdd} 0.3n {tedge} {tedge} 3.2n {tclk})
rpre PRE_S PRE_N 300
vsae SAE_S 0 pulse(0 {vdd} 3n {tedge} {tedge} 7n {tclk})
rsae SAE_S SAE 300

* ROWS
* Word line and assist line as in the hold bench, the read row for the 2 ns before the strobe.
vwwl0 WWL0_S 0 pulse({vdd} 0 {1*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl0 WWL0_S WWL0 300
vwal0 WAL0_S 0 pulse(0 {vdd} {1*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal0 WAL0_S WAL0 300
vrwl0 RWL0_S 0 pulse({vdd} 0 {17*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl0 RWL0_S RWL0 300
vwwl1 WWL1_S 0 pulse({vdd} 0 {2*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl1 WWL1_S WWL1 300
vwal1 WAL1_S 0 pulse(0 {vdd} {2*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal1 WAL1_S WAL1 300
vrwl1 RWL1_S 0 pulse({vdd} 0 {18*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl1 RWL1_S RWL1 300
vwwl2 WWL2_S 0 pulse({vdd} 0 {3*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl2 WWL2_S WWL2 300
vwal2 WAL2_S 0 pulse(0 {vdd} {3*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal2 WAL2_S WAL2 300
vrwl2 RWL2_S 0 pulse({vdd} 0 {19*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl2 RWL2_S RWL2 300
vwwl3 WWL3_S 0 pulse({vdd} 0 {4*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl3 WWL3_S WWL3 300
vwal3 WAL3_S 0 pulse(0 {vdd} {4*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal3 WAL3_S WAL3 300
vrwl3 RWL3_S 0 pulse({vdd} 0 {20*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl3 RWL3_S RWL3 300
vwwl4 WWL4_S 0 pulse({vdd} 0 {5*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl4 WWL4_S WWL4 300
vwal4 WAL4_S 0 pulse(0 {vdd} {5*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal4 WAL4_S WAL4 300
vrwl4 RWL4_S 0 pulse({vdd} 0 {21*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl4 RWL4_S RWL4 300
vwwl5 WWL5_S 0 pulse({vdd} 0 {6*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl5 WWL5_S WWL5 300
vwal5 WAL5_S 0 pulse(0 {vdd} {6*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal5 WAL5_S WAL5 300
vrwl5 RWL5_S 0 pulse({vdd} 0 {22*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl5 RWL5_S RWL5 300
vwwl6 WWL6_S 0 pulse({vdd} 0 {7*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl6 WWL6_S WWL6 300
vwal6 WAL6_S 0 pulse(0 {vdd} {7*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal6 WAL6_S WAL6 300
vrwl6 RWL6_S 0 pulse({vdd} 0 {23*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl6 RWL6_S RWL6 300
vwwl7 WWL7_S 0 pulse({vdd} 0 {8*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl7 WWL7_S WWL7 300
vwal7 WAL7_S 0 pulse(0 {vdd} {8*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal7 WAL7_S WAL7 300
vrwl7 RWL7_S 0 pulse({vdd} 0 {24*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl7 RWL7_S RWL7 300
vwwl8 WWL8_S 0 pulse({vdd} 0 {9*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl8 WWL8_S WWL8 300
vwal8 WAL8_S 0 pulse(0 {vdd} {9*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal8 WAL8_S WAL8 300
vrwl8 RWL8_S 0 pulse({vdd} 0 {25*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl8 RWL8_S RWL8 300
vwwl9 WWL9_S 0 pulse({vdd} 0 {10*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl9 WWL9_S WWL9 300
vwal9 WAL9_S 0 pulse(0 {vdd} {10*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal9 WAL9_S WAL9 300
vrwl9 RWL9_S 0 pulse({vdd} 0 {26*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl9 RWL9_S RWL9 300
vwwl10 WWL10_S 0 pulse({vdd} 0 {11*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl10 WWL10_S WWL10 300
vwal10 WAL10_S 0 pulse(0 {vdd} {11*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal10 WAL10_S WAL10 300
vrwl10 RWL10_S 0 pulse({vdd} 0 {27*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl10 RWL10_S RWL10 300
vwwl11 WWL11_S 0 pulse({vdd} 0 {12*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl11 WWL11_S WWL11 300
vwal11 WAL11_S 0 pulse(0 {vdd} {12*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal11 WAL11_S WAL11 300
vrwl11 RWL11_S 0 pulse({vdd} 0 {28*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl11 RWL11_S RWL11 300
vwwl12 WWL12_S 0 pulse({vdd} 0 {13*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl12 WWL12_S WWL12 300
vwal12 WAL12_S 0 pulse(0 {vdd} {13*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal12 WAL12_S WAL12 300
vrwl12 RWL12_S 0 pulse({vdd} 0 {29*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl12 RWL12_S RWL12 300
vwwl13 WWL13_S 0 pulse({vdd} 0 {14*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl13 WWL13_S WWL13 300
vwal13 WAL13_S 0 pulse(0 {vdd} {14*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal13 WAL13_S WAL13 300
vrwl13 RWL13_S 0 pulse({vdd} 0 {30*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl13 RWL13_S RWL13 300
vwwl14 WWL14_S 0 pulse({vdd} 0 {15*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl14 WWL14_S WWL14 300
vwal14 WAL14_S 0 pulse(0 {vdd} {15*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal14 WAL14_S WAL14 300
vrwl14 RWL14_S 0 pulse({vdd} 0 {31*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl14 RWL14_S RWL14 300
vwwl15 WWL15_S 0 pulse({vdd} 0 {16*tclk+1n} {tedge} {tedge} 14n {33*tclk} 2)
rwwl15 WWL15_S WWL15 300
vwal15 WAL15_S 0 pulse(0 {vdd} {16*tclk+1.3n} {tedge} {tedge} 10n {33*tclk} 2)
rwal15 WAL15_S WAL15 300
vrwl15 RWL15_S 0 pulse({vdd} 0 {32*tclk+1n} {tedge} {tedge} 2n {33*tclk} 2)
rrwl15 RWL15_S RWL15 300

.tran {tclk/200} {66*tclk}
.save v(vdd) v(q) v(sae) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)

.control
run
.endc
.include measures/column.inc
