arbor-hold hold, one column written with a checkerboard and left without refresh

.include ../spice/column.spice

.param hold_us=200
.param tclk=20n
.param tedge=200p

* LEAKAGE
* The default gmin of 1e-12 S puts pA on every junction, as much as the off currents that decide a hold.
.option gmin=1e-15

* COLUMN
xcol WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WAL0 WAL1 WAL2 WAL3 WAL4 WAL5 WAL6 WAL7 WAL8 WAL9 WAL10 WAL11 WAL12 WAL13 WAL14 WAL15
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ D WEN PRE_N SAE VDD Q FBVDD VDD 0 column
vdd VDD 0 {vdd}
xfb 0 FBVDD VDD 0 feedback_supply
xload Q 0 0 VDD VDD QOUT sky130_fd_sc_hd__buf_2
vpre PRE_S 0 0
rpre PRE_S PRE_N 300
vsae SAE_S 0 0
rsae SAE_S SAE 300

* WRITES
* Row i is written in cycle i+1 with i mod 2. Word line and assist line come from sources
* behind 300 Ohm, about a row driver. The assist pulse (10 ns) and its gap to the word line
* (3.7 ns) are close to the control's at sf_cold, its slowest corner (10.8 ns and 1.9 ns), and the
* data changes 5 ns before each edge, clear of the word line.
vwen WEN_S 0 pulse(0 {vdd} {tclk+0.3n} {tedge} {tedge} 15n {tclk} 16)
rwen WEN_S WEN 300
vd D_S 0 pulse(0 {vdd} {2*tclk-5n} {tedge} {tedge} {tclk-tedge} {2*tclk} 8)
rd D_S D 500
vwwl0 WWL0_S 0 pulse({vdd} 0 {1*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl0 WWL0_S WWL0 300
vwal0 WAL0_S 0 pulse(0 {vdd} {1*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal0 WAL0_S WAL0 300
vwwl1 WWL1_S 0 pulse({vdd} 0 {2*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl1 WWL1_S WWL1 300
vwal1 WAL1_S 0 pulse(0 {vdd} {2*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal1 WAL1_S WAL1 300
vwwl2 WWL2_S 0 pulse({vdd} 0 {3*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl2 WWL2_S WWL2 300
vwal2 WAL2_S 0 pulse(0 {vdd} {3*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal2 WAL2_S WAL2 300
vwwl3 WWL3_S 0 pulse({vdd} 0 {4*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl3 WWL3_S WWL3 300
vwal3 WAL3_S 0 pulse(0 {vdd} {4*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal3 WAL3_S WAL3 300
vwwl4 WWL4_S 0 pulse({vdd} 0 {5*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl4 WWL4_S WWL4 300
vwal4 WAL4_S 0 pulse(0 {vdd} {5*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal4 WAL4_S WAL4 300
vwwl5 WWL5_S 0 pulse({vdd} 0 {6*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl5 WWL5_S WWL5 300
vwal5 WAL5_S 0 pulse(0 {vdd} {6*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal5 WAL5_S WAL5 300
vwwl6 WWL6_S 0 pulse({vdd} 0 {7*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl6 WWL6_S WWL6 300
vwal6 WAL6_S 0 pulse(0 {vdd} {7*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal6 WAL6_S WAL6 300
vwwl7 WWL7_S 0 pulse({vdd} 0 {8*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl7 WWL7_S WWL7 300
vwal7 WAL7_S 0 pulse(0 {vdd} {8*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal7 WAL7_S WAL7 300
vwwl8 WWL8_S 0 pulse({vdd} 0 {9*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl8 WWL8_S WWL8 300
vwal8 WAL8_S 0 pulse(0 {vdd} {9*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal8 WAL8_S WAL8 300
vwwl9 WWL9_S 0 pulse({vdd} 0 {10*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl9 WWL9_S WWL9 300
vwal9 WAL9_S 0 pulse(0 {vdd} {10*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal9 WAL9_S WAL9 300
vwwl10 WWL10_S 0 pulse({vdd} 0 {11*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl10 WWL10_S WWL10 300
vwal10 WAL10_S 0 pulse(0 {vdd} {11*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal10 WAL10_S WAL10 300
vwwl11 WWL11_S 0 pulse({vdd} 0 {12*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl11 WWL11_S WWL11 300
vwal11 WAL11_S 0 pulse(0 {vdd} {12*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal11 WAL11_S WAL11 300
vwwl12 WWL12_S 0 pulse({vdd} 0 {13*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl12 WWL12_S WWL12 300
vwal12 WAL12_S 0 pulse(0 {vdd} {13*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal12 WAL12_S WAL12 300
vwwl13 WWL13_S 0 pulse({vdd} 0 {14*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl13 WWL13_S WWL13 300
vwal13 WAL13_S 0 pulse(0 {vdd} {14*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal13 WAL13_S WAL13 300
vwwl14 WWL14_S 0 pulse({vdd} 0 {15*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl14 WWL14_S WWL14 300
vwal14 WAL14_S 0 pulse(0 {vdd} {15*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal14 WAL14_S WAL14 300
vwwl15 WWL15_S 0 pulse({vdd} 0 {16*tclk+0.5n} {tedge} {tedge} 14n 1 1)
rwwl15 WWL15_S WWL15 300
vwal15 WAL15_S 0 pulse(0 {vdd} {16*tclk+0.8n} {tedge} {tedge} 10n 1 1)
rwal15 WAL15_S WAL15 300

* The step limit is raised, or ngspice would hold every step of the hold to the write resolution.
.tran {tclk/100} {17*tclk+hold_us*1u} 0 0.5u
.save v(vdd) v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xcell4.sn) v(xcol.xcell5.sn) v(xcol.xcell6.sn) v(xcol.xcell7.sn) v(xcol.xcell8.sn) v(xcol.xcell9.sn) v(xcol.xcell10.sn) v(xcol.xcell11.sn) v(xcol.xcell12.sn) v(xcol.xcell13.sn) v(xcol.xcell14.sn) v(xcol.xcell15.sn)

.control
run
.endc
.include measures/hold.inc

.end
