arbor-hold standby, whole macro holding all zeros and then all ones with SLEEP high

.include ../spice/arbor_hold.spice

.param tclk=20n
.param tedge=200p
.param hold_us=200
.param ref_code=19
.param ramp=100n
.param first_edge={ceil(ramp/tclk)}
* RST_N rises with the first edge at least 100 ns after the ramp, so that the reset clears the array
.param release_edge={ceil((ramp+100n)/tclk)}
* READY rises at the fourth falling edge after SLEEP falls, so the first access after a wake-up
* comes on the fifth rising edge
.param wake_edge=5
* Starts of the two sleeps, and the ends of SLEEP's falls
.param sleep1={(release_edge+wake_edge+1)*tclk}
.param wake1={sleep1+hold_us*1u}
.param sleep2={wake1+(wake_edge+20)*tclk}
.param wake2={sleep2+hold_us*1u}

* ACCURACY
* The default gmin of 1e-12 S adds pA to every junction, as much as the currents measured here.
.option gmin=1e-15
* At the default reltol ngspice can step across the first clock edges after a sleep faster than
* a kit flop resolves them, and the access they start is lost. The logic's bridges also make
* ngspice lower trtol to 1, which this deck keeps, unlike the macro and startup decks.
.option reltol=3e-4

* MACRO
* The current drawn here leaves out the calibration logic, whose library leakage at ff_100C_1v95
* is added to standby_macro_ua after the run.
xdut VDD 0 CLK ADDR0 ADDR1 ADDR2 ADDR3 WE RE
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ REF0 REF1 REF2 REF3 REF4 CAL_BYPASS RST_N READY SLEEP arbor_hold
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

* CELL SIDECARS
* The macro has one supply pin, so the cells' share of its standby current is taken from two
* groups of 16 cells beside it, one holding 0 and one holding 1, each on a supply of its own.
* Their FBVDD follows the macro's through a unity-gain source, and every other line of theirs
* sits at its hold level, WAL at VSS. The replica column holds zeros throughout, so with all
* zeros the macro holds 272 zeros, with all ones 256 ones and 16 zeros, and the groups are scaled
* to that. The periphery's
* share is the rest: drivers, decoders, control, ladder, selector, sense amplifiers and whatever
* the feedback supply draws beyond what it passes on to the cells. The cells' current that the
* macro routes through its write drivers and clamp counts as the cells'. The groups hold their
* data from the start of the run rather than from a write, carry no wire loads, and see no
* mismatch, which this bench does not draw.
vside_zero SIDE_ZERO 0 {vdd}
vside_one SIDE_ONE 0 {vdd}
efb_zero FB_ZERO 0 xdut.fbvdd 0 1
efb_one FB_ONE 0 xdut.fbvdd 0 1
xzero0 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xzero1 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xzero2 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xzero3 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xzero4 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xzero5 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xzero6 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xzero7 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xzero8 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xzero9 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xzero10 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xzero11 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xzero12 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xzero13 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xzero14 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xzero15 SIDE_ZERO 0 SIDE_ZERO SIDE_ZERO SIDE_ZERO FB_ZERO SIDE_ZERO 0 bitcell
xone0 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
xone1 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
xone2 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
xone3 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
xone4 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
xone5 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
xone6 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
xone7 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
xone8 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
xone9 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
xone10 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
xone11 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
xone12 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
xone13 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
xone14 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
xone15 SIDE_ONE 0 SIDE_ONE SIDE_ONE SIDE_ONE FB_ONE SIDE_ONE 0 bitcell
.ic v(xzero0.sn)=0 v(xzero0.fp)={vdd} v(xzero1.sn)=0 v(xzero1.fp)={vdd} v(xzero2.sn)=0 v(xzero2.fp)={vdd} v(xzero3.sn)=0 v(xzero3.fp)={vdd}
+ v(xzero4.sn)=0 v(xzero4.fp)={vdd} v(xzero5.sn)=0 v(xzero5.fp)={vdd} v(xzero6.sn)=0 v(xzero6.fp)={vdd} v(xzero7.sn)=0 v(xzero7.fp)={vdd}
+ v(xzero8.sn)=0 v(xzero8.fp)={vdd} v(xzero9.sn)=0 v(xzero9.fp)={vdd} v(xzero10.sn)=0 v(xzero10.fp)={vdd} v(xzero11.sn)=0 v(xzero11.fp)={vdd}
+ v(xzero12.sn)=0 v(xzero12.fp)={vdd} v(xzero13.sn)=0 v(xzero13.fp)={vdd} v(xzero14.sn)=0 v(xzero14.fp)={vdd} v(xzero15.sn)=0 v(xzero15.fp)={vdd}
.ic v(xone0.sn)={vdd} v(xone0.fp)=0 v(xone1.sn)={vdd} v(xone1.fp)=0 v(xone2.sn)={vdd} v(xone2.fp)=0 v(xone3.sn)={vdd} v(xone3.fp)=0
+ v(xone4.sn)={vdd} v(xone4.fp)=0 v(xone5.sn)={vdd} v(xone5.fp)=0 v(xone6.sn)={vdd} v(xone6.fp)=0 v(xone7.sn)={vdd} v(xone7.fp)=0
+ v(xone8.sn)={vdd} v(xone8.fp)=0 v(xone9.sn)={vdd} v(xone9.fp)=0 v(xone10.sn)={vdd} v(xone10.fp)=0 v(xone11.sn)={vdd} v(xone11.fp)=0
+ v(xone12.sn)={vdd} v(xone12.fp)=0 v(xone13.sn)={vdd} v(xone13.fp)=0 v(xone14.sn)={vdd} v(xone14.fp)=0 v(xone15.sn)={vdd} v(xone15.fp)=0

* SEQUENCE
* The supply ramps with RST_N low, and the reset clears the array. READY rises with CAL_BYPASS
* high and no search, and SLEEP holds the zeros that the reset left, with the clock stopped. SLEEP
* changes only while CLK is low. The first access after each wake-up is on edge wake_edge of the
* train that follows, the first with READY high. That edge and the next three read rows 0, 5, 10
* and 15, the next 16 write ones into every row, and SLEEP rises again. The last train reads the
* same four rows from the same edge on, and gives the scoreboard one more.
vclk1 CLK_S CLK_M1 pulse(0 {vdd} {first_edge*tclk} {tedge} {tedge} {tclk/2-tedge} {tclk} {release_edge+wake_edge-first_edge+1})
vclk2 CLK_M1 CLK_M2 pulse(0 {vdd} {wake1+tclk} {tedge} {tedge} {tclk/2-tedge} {tclk} {wake_edge+19})
vclk3 CLK_M2 0 pulse(0 {vdd} {wake2+tclk} {tedge} {tedge} {tclk/2-tedge} {tclk} {wake_edge+4})
rclk CLK_S CLK 200
vrst RST_S 0 pulse(0 {vdd} {release_edge*tclk} {tedge} {tedge} 1 2)
rrst RST_S RST_N 500
vsleep1 SLEEP_S SLEEP_M pulse(0 {vdd} {sleep1} {tedge} {tedge} {hold_us*1u-2*tedge} 1 1)
vsleep2 SLEEP_M 0 pulse(0 {vdd} {sleep2} {tedge} {tedge} {hold_us*1u-2*tedge} 1 1)
rsleep SLEEP_S SLEEP 500
vwe WE_S 0 pulse(0 {vdd} {wake1+(wake_edge+3.5)*tclk} {tedge} {tedge} {16*tclk-tedge} 1 1)
rwe WE_S WE 500
vre1 RE_S RE_M pulse(0 {vdd} {wake1+(wake_edge-0.5)*tclk} {tedge} {tedge} {4*tclk-tedge} 1 1)
vre2 RE_M 0 pulse(0 {vdd} {wake2+(wake_edge-0.5)*tclk} {tedge} {tedge} {4*tclk-tedge} 1 1)
rre RE_S RE 500

* ADDRESS
* Writes count rows 0 to 15 on successive edges. Reads take rows 0, 5, 10 and 15, so that bits
* 0 and 2 go 0101 and bits 1 and 3 go 0011.
va0r1 ADDR0_S ADDR0_M1 pulse(0 {vdd} {wake1+(wake_edge+0.5)*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk} 2)
va0w2 ADDR0_M1 ADDR0_M2 pulse(0 {vdd} {wake1+(wake_edge+4.5)*tclk} {tedge} {tedge} {1*tclk-tedge} {2*tclk} 8)
va0r2 ADDR0_M2 0 pulse(0 {vdd} {wake2+(wake_edge+0.5)*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk} 2)
ra0 ADDR0_S ADDR0 500
va1r1 ADDR1_S ADDR1_M1 pulse(0 {vdd} {wake1+(wake_edge+1.5)*tclk} {tedge} {tedge} {2*tclk-tedge} 1 1)
va1w2 ADDR1_M1 ADDR1_M2 pulse(0 {vdd} {wake1+(wake_edge+5.5)*tclk} {tedge} {tedge} {2*tclk-tedge} {4*tclk} 4)
va1r2 ADDR1_M2 0 pulse(0 {vdd} {wake2+(wake_edge+1.5)*tclk} {tedge} {tedge} {2*tclk-tedge} 1 1)
ra1 ADDR1_S ADDR1 500
va2r1 ADDR2_S ADDR2_M1 pulse(0 {vdd} {wake1+(wake_edge+0.5)*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk} 2)
va2w2 ADDR2_M1 ADDR2_M2 pulse(0 {vdd} {wake1+(wake_edge+7.5)*tclk} {tedge} {tedge} {4*tclk-tedge} {8*tclk} 2)
va2r2 ADDR2_M2 0 pulse(0 {vdd} {wake2+(wake_edge+0.5)*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk} 2)
ra2 ADDR2_S ADDR2 500
va3r1 ADDR3_S ADDR3_M1 pulse(0 {vdd} {wake1+(wake_edge+1.5)*tclk} {tedge} {tedge} {2*tclk-tedge} 1 1)
va3w2 ADDR3_M1 ADDR3_M2 pulse(0 {vdd} {wake1+(wake_edge+11.5)*tclk} {tedge} {tedge} {8*tclk-tedge} {16*tclk} 1)
va3r2 ADDR3_M2 0 pulse(0 {vdd} {wake2+(wake_edge+1.5)*tclk} {tedge} {tedge} {2*tclk-tedge} 1 1)
ra3 ADDR3_S ADDR3 500

* DATA
vdin DIN_S 0 pulse(0 {vdd} {wake1+(wake_edge+3.5)*tclk} {tedge} {tedge} {16*tclk-tedge} 1 1)
rdin0 DIN_S DIN0 500
rdin1 DIN_S DIN1 500
rdin2 DIN_S DIN2 500
rdin3 DIN_S DIN3 500
rdin4 DIN_S DIN4 500
rdin5 DIN_S DIN5 500
rdin6 DIN_S DIN6 500
rdin7 DIN_S DIN7 500
rdin8 DIN_S DIN8 500
rdin9 DIN_S DIN9 500
rdin10 DIN_S DIN10 500
rdin11 DIN_S DIN11 500
rdin12 DIN_S DIN12 500
rdin13 DIN_S DIN13 500
rdin14 DIN_S DIN14 500
rdin15 DIN_S DIN15 500

* STATIC PINS
* They rise with the supply.
vref0 REF0_S 0 pwl(0 0 {ramp} {vdd*(floor(ref_code/1)-2*floor(ref_code/2))})
rref0 REF0_S REF0 500
vref1 REF1_S 0 pwl(0 0 {ramp} {vdd*(floor(ref_code/2)-2*floor(ref_code/4))})
rref1 REF1_S REF1 500
vref2 REF2_S 0 pwl(0 0 {ramp} {vdd*(floor(ref_code/4)-2*floor(ref_code/8))})
rref2 REF2_S REF2 500
vref3 REF3_S 0 pwl(0 0 {ramp} {vdd*(floor(ref_code/8)-2*floor(ref_code/16))})
rref3 REF3_S REF3 500
vref4 REF4_S 0 pwl(0 0 {ramp} {vdd*(floor(ref_code/16)-2*floor(ref_code/32))})
rref4 REF4_S REF4 500
vcal CAL_S 0 pwl(0 0 {ramp} {vdd})
rcal CAL_S CAL_BYPASS 500

* START
* Every node of the macro starts at 0 V with the supply, and none is given an initial condition.
* The step limit is raised so that the sleeps take few steps; clock edges are breakpoints.
.tran {tclk/80} {wake2+(wake_edge+4.5)*tclk} 0 0.5u uic
.save i(vdd) i(vside_zero) i(vside_one) i(efb_zero) i(efb_one)
+ v(vdd) v(clk) v(sleep) v(we) v(re) v(addr0) v(addr1) v(addr2) v(addr3)
+ v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(ready) v(xdut.fbvdd) v(xdut.vref)

.control
run
.endc

.include measures/standby.inc

.control
* PINS FOR THE SCOREBOARD
* The reads after the first wake-up are checked against the zeros that the reset left, and those
* after the second against the ones written before it. The points are written as simulated, since
* a run this long holds too many at a fixed step.
set wr_singlescale
set wr_vecnames
wrdata pins.txt v(vdd) v(clk) v(we) v(re) v(addr0) v(addr1) v(addr2) v(addr3) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(ready)
.endc

.end
