arbor-hold macro, checkerboard and its inverse, write and read alternating

.include ../spice/arbor_hold.spice

.param fclk_mhz=50
.param tclk={1e-6/fclk_mhz}
.param tedge=200p
.param ref_code=19
.param release_edge={ceil(100n/tclk)}
.param shift={release_edge+2}

* MACRO
xdut VDD 0 CLK ADDR0 ADDR1 ADDR2 ADDR3 WE RE
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ REF0 REF1 REF2 REF3 REF4 CAL_BYPASS RST_N READY SLEEP arbor_hold
vdd VDD 0 {vdd}

* NEXT STAGE
* Each output drives a kit inverter on a supply of its own, so that its current stays out of the macro's power.
vload VLOAD 0 {vdd}
xload0 DOUT0 0 0 VLOAD VLOAD DOUT0_N sky130_fd_sc_hd__inv_1
xload1 DOUT1 0 0 VLOAD VLOAD DOUT1_N sky130_fd_sc_hd__inv_1
xload2 DOUT2 0 0 VLOAD VLOAD DOUT2_N sky130_fd_sc_hd__inv_1
xload3 DOUT3 0 0 VLOAD VLOAD DOUT3_N sky130_fd_sc_hd__inv_1
xload4 DOUT4 0 0 VLOAD VLOAD DOUT4_N sky130_fd_sc_hd__inv_1
xload5 DOUT5 0 0 VLOAD VLOAD DOUT5_N sky130_fd_sc_hd__inv_1
xload6 DOUT6 0 0 VLOAD VLOAD DOUT6_N sky130_fd_sc_hd__inv_1
xload7 DOUT7 0 0 VLOAD VLOAD DOUT7_N sky130_fd_sc_hd__inv_1
xload8 DOUT8 0 0 VLOAD VLOAD DOUT8_N sky130_fd_sc_hd__inv_1
xload9 DOUT9 0 0 VLOAD VLOAD DOUT9_N sky130_fd_sc_hd__inv_1
xload10 DOUT10 0 0 VLOAD VLOAD DOUT10_N sky130_fd_sc_hd__inv_1
xload11 DOUT11 0 0 VLOAD VLOAD DOUT11_N sky130_fd_sc_hd__inv_1
xload12 DOUT12 0 0 VLOAD VLOAD DOUT12_N sky130_fd_sc_hd__inv_1
xload13 DOUT13 0 0 VLOAD VLOAD DOUT13_N sky130_fd_sc_hd__inv_1
xload14 DOUT14 0 0 VLOAD VLOAD DOUT14_N sky130_fd_sc_hd__inv_1
xload15 DOUT15 0 0 VLOAD VLOAD DOUT15_N sky130_fd_sc_hd__inv_1
xloadr READY 0 0 VLOAD VLOAD READY_N sky130_fd_sc_hd__inv_1

* CLOCK AND CONTROLS
* Rising edges at every multiple of tclk from the first; inputs move half a cycle before an edge.
* RST_N rises with edge release_edge, at least 100 ns in, so that the reset clears the array, and
* READY rises at the fourth falling edge after it. From the next edge on, 16 pairs of a write
* and a read of the same row, then the inverse pattern.
vclk CLK_S 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk CLK_S CLK 200
vwe WE_S 0 pulse(0 {vdd} {(1.5+shift)*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk} 32)
rwe WE_S WE 500
vre RE_S 0 pulse(0 {vdd} {(2.5+shift)*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk} 32)
rre RE_S RE 500

* ADDRESS
* Row i takes the cycles 1+2i and 2+2i after READY, so bit k of the row toggles every 2^(k+1) cycles.
va0 ADDR0_S 0 pulse(0 {vdd} {(3.5+shift)*tclk} {tedge} {tedge} {2*tclk-tedge} {4*tclk} 16)
ra0 ADDR0_S ADDR0 500
va1 ADDR1_S 0 pulse(0 {vdd} {(5.5+shift)*tclk} {tedge} {tedge} {4*tclk-tedge} {8*tclk} 8)
ra1 ADDR1_S ADDR1 500
va2 ADDR2_S 0 pulse(0 {vdd} {(9.5+shift)*tclk} {tedge} {tedge} {8*tclk-tedge} {16*tclk} 4)
ra2 ADDR2_S ADDR2 500
va3 ADDR3_S 0 pulse(0 {vdd} {(17.5+shift)*tclk} {tedge} {tedge} {16*tclk-tedge} {32*tclk} 2)
ra3 ADDR3_S ADDR3 500

* DATA
* Bit k of row i is (i+k) mod 2 in the first pass and its inverse in the second.
* Each bit is the sum of two pulse trains, one a pass.
veven1 EVEN_S EVEN_M pulse(0 {vdd} {(3.5+shift)*tclk} {tedge} {tedge} {2*tclk-tedge} {4*tclk} 8)
veven2 EVEN_M 0 pulse(0 {vdd} {(33.5+shift)*tclk} {tedge} {tedge} {2*tclk-tedge} {4*tclk} 8)
vodd1 ODD_S ODD_M pulse(0 {vdd} {(1.5+shift)*tclk} {tedge} {tedge} {2*tclk-tedge} {4*tclk} 8)
vodd2 ODD_M 0 pulse(0 {vdd} {(35.5+shift)*tclk} {tedge} {tedge} {2*tclk-tedge} {4*tclk} 8)
rdin0 EVEN_S DIN0 500
rdin1 ODD_S DIN1 500
rdin2 EVEN_S DIN2 500
rdin3 ODD_S DIN3 500
rdin4 EVEN_S DIN4 500
rdin5 ODD_S DIN5 500
rdin6 EVEN_S DIN6 500
rdin7 ODD_S DIN7 500
rdin8 EVEN_S DIN8 500
rdin9 ODD_S DIN9 500
rdin10 EVEN_S DIN10 500
rdin11 ODD_S DIN11 500
rdin12 EVEN_S DIN12 500
rdin13 ODD_S DIN13 500
rdin14 EVEN_S DIN14 500
rdin15 ODD_S DIN15 500

* STATIC PINS
* The reference code is given on REF, in binary.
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
vcal CAL_S 0 {vdd}
rcal CAL_S CAL_BYPASS 500
vrst RST_S 0 pulse(0 {vdd} {release_edge*tclk} {tedge} {tedge} 1 2)
rrst RST_S RST_N 500
vsleep SLEEP_S 0 0
rsleep SLEEP_S SLEEP 500

* START
* The run starts with every node at 0 V and no operating point, since gmin stepping through the
* latches of the control took most of a run's time. No node is given an initial condition: the
* reset clears the array, and VREF and the amplifiers' sampling capacitors charge from 0 V for
* about 200 ns before the first read.
.tran {tclk/80} {(67+shift)*tclk} 0 {tclk/20} uic
.save i(vdd) v(vdd) v(clk) v(we) v(re) v(addr0) v(addr1) v(addr2) v(addr3)
+ v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(ready) v(xdut.vref)

.control
* The bridges make ngspice lower trtol to 1 for the whole circuit, which doubled the run time. The
* default of 7, which every transistor bench runs at, is kept.
set xtrtol=7
run
.endc

.include measures/macro.inc

.control
* PINS FOR THE SCOREBOARD
linearize v(vdd) v(clk) v(we) v(re) v(addr0) v(addr1) v(addr2) v(addr3) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(ready)
set wr_singlescale
set wr_vecnames
wrdata pins.txt v(vdd) v(clk) v(we) v(re) v(addr0) v(addr1) v(addr2) v(addr3) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(ready)
.endc

.end
