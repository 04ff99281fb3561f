arbor-hold power-up, calibration from reset release, and a checkerboard read back at the found code

.include ../spice/arbor_hold.spice

.param tclk=20n
.param tedge=200p
.param ramp=100n
* RST_N rises with the first edge at least 100 ns after the ramp, so that the reset clears the array
.param release_edge={ceil((ramp+100n)/tclk)}
* The search takes a fixed count of cycles, and READY is high by the 42nd edge after release. The
* accesses start three edges later, and the scoreboard fails any that READY has not cleared.
.param ready_edge=45
.param first_access={release_edge+ready_edge}

* MACRO
xdut VDD 0 CLK ADDR0 ADDR1 ADDR2 ADDR3 WE RE
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ REF0 REF1 REF2 REF3 REF4 CAL_BYPASS RST_N READY SLEEP arbor_hold

* SUPPLY RAMP
vdd VDD 0 pwl(0 0 {ramp} {vdd})

* NEXT STAGE
vload VLOAD 0 pwl(0 0 {ramp} {vdd})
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

* CLOCK AND RESET
* Rising edges at multiples of tclk, from the first one after the ramp. The logic is reset on the
* falling edges while RST_N is low, and takes its first step on the falling edge after release.
vclk CLK_S 0 pulse(0 {vdd} {ceil(ramp/tclk)*tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk CLK_S CLK 200
vrst RST_S 0 pulse(0 {vdd} {release_edge*tclk} {tedge} {tedge} 1 2)
rrst RST_S RST_N 500

* ACCESSES
* After READY, row 5 is written 0xAAAA and row 10 0x5555, and both are read back. Inputs move half
* a cycle before their edge, and one more edge follows the last read for the scoreboard.
vwe WE_S 0 pulse(0 {vdd} {(first_access-0.5)*tclk} {tedge} {tedge} {2*tclk-tedge} 1 1)
rwe WE_S WE 500
vre RE_S 0 pulse(0 {vdd} {(first_access+1.5)*tclk} {tedge} {tedge} {2*tclk-tedge} 1 1)
rre RE_S RE 500
vrow5 ROW5_S 0 pulse(0 {vdd} {(first_access-0.5)*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk} 2)
vrow10 ROW10_S 0 pulse(0 {vdd} {(first_access+0.5)*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk} 2)
ra0 ROW5_S ADDR0 500
ra1 ROW10_S ADDR1 500
ra2 ROW5_S ADDR2 500
ra3 ROW10_S ADDR3 500
vodd ODD_S 0 pulse(0 {vdd} {(first_access-0.5)*tclk} {tedge} {tedge} {tclk-tedge} 1 1)
veven EVEN_S 0 pulse(0 {vdd} {(first_access+0.5)*tclk} {tedge} {tedge} {tclk-tedge} 1 1)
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
* The search sets the code, so REF is held at 0.
vlow LOW_S 0 0
rref0 LOW_S REF0 500
rref1 LOW_S REF1 500
rref2 LOW_S REF2 500
rref3 LOW_S REF3 500
rref4 LOW_S REF4 500
rcal LOW_S CAL_BYPASS 500
rsleep LOW_S SLEEP 500

* START
* Every node starts at 0 V with the supply, and none is given an initial condition.
.tran {tclk/80} {(first_access+4.25)*tclk} 0 {tclk/20} uic
.save v(vdd) v(clk) v(rst_n) v(we) v(re) v(addr0) v(addr1) v(addr2) v(addr3)
+ v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(ready) v(xdut.vref) v(xdut.xarr.sae_far) v(xdut.xarr.xrep.rbl)

.control
* The bridges make ngspice lower trtol to 1 for the whole circuit, which doubled the run time. The
* default of 7, which every transistor bench runs at, is kept.
set xtrtol=7
run
.endc

.include measures/startup.inc

.control
* PINS FOR THE SCOREBOARD
linearize v(vdd) v(clk) v(we) v(re) v(addr0) v(addr1) v(addr2) v(addr3) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(ready)
set wr_singlescale
set wr_vecnames
wrdata pins.txt v(vdd) v(clk) v(we) v(re) v(addr0) v(addr1) v(addr2) v(addr3) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(ready)
.endc

.end
