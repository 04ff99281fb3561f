arbor-hold control wake, the control alone through a sleep with the clock stopped and the reads after it

.include ../spice/control.spice

.param tclk=20n
.param tedge=200p
.param hold_us=200
.param wake_cycles=4
.param sleep_start={19*tclk}
.param wake={sleep_start+hold_us*1u}

* LEAKAGE
* The standby bench lowers gmin for its currents, and this deck follows it step for step.
.option gmin=1e-15

* ACCURACY
* After the sleep's long steps the default reltol can step across a clock edge faster than a
* dfrtp_1 resolves it, and the read register then drops its access.
.option reltol=3e-4

* CONTROL
* The calibration logic is left out, so READY is high and its lines are low.
xctl CLK SLEEP RST_N VDD WE RE A0 A1 A2 A3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 RA0 RA1 RA2 RA3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DR
+ WEN WWL_EN WAL_EN RWL_EN PRE_N SAE LADDER_EN CLEAR_N FBVDD VDD 0 control
vdd VDD 0 {vdd}
xfb SLEEP FBVDD VDD 0 feedback_supply

* LOADS
* Lumped, for 17 columns and 16 rows with their wires. RWL_EN and WWL_EN each take four nand3
* inputs of a row decoder and its wire.
cwen WEN 0 100f
cpre_n PRE_N 0 100f
csae SAE 0 200f
crwl_en RWL_EN 0 30f
cwwl_en WWL_EN 0 30f
cwal_en WAL_EN 0 20f
cclear_n CLEAR_N 0 40f

* SEQUENCE
* RST_N is released half a cycle before edge 3. Edges 3 to 18 write zeros into rows 0 to 15,
* then SLEEP rises with the clock stopped. The clock restarts one cycle after SLEEP falls, and
* edge wake_cycles of that train, the first at least 80 ns after SLEEP falls, and the three
* after it read rows 0, 5, 10 and 15.
vclk1 CLK_S CLK_M pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk} 18)
vclk2 CLK_M 0 pulse(0 {vdd} {wake+tclk} {tedge} {tedge} {tclk/2-tedge} {tclk} {wake_cycles+4})
rclk CLK_S CLK 200
vrst RST_S 0 pwl(0 0 {2.5*tclk} 0 {2.5*tclk+tedge} {vdd})
rrst RST_S RST_N 500
vsleep SLEEP_S 0 pulse(0 {vdd} {sleep_start} {tedge} {tedge} {hold_us*1u-2*tedge} 1 1)
rsleep SLEEP_S SLEEP 500
vwe WE_S 0 pulse(0 {vdd} {2.5*tclk} {tedge} {tedge} {16*tclk-tedge} 1 1)
rwe WE_S WE 500
vre RE_S 0 pulse(0 {vdd} {wake+(wake_cycles-0.5)*tclk} {tedge} {tedge} {4*tclk-tedge} 1 1)
rre RE_S RE 500

* ADDRESS
* Writes count rows 0 to 15 on successive edges, and reads take rows 0, 5, 10 and 15.
va0w A0_S A0_M pulse(0 {vdd} {3.5*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk} 8)
va0r A0_M 0 pulse(0 {vdd} {wake+(wake_cycles+0.5)*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk} 2)
ra0 A0_S A0 500
va1w A1_S A1_M pulse(0 {vdd} {4.5*tclk} {tedge} {tedge} {2*tclk-tedge} {4*tclk} 4)
va1r A1_M 0 pulse(0 {vdd} {wake+(wake_cycles+1.5)*tclk} {tedge} {tedge} {2*tclk-tedge} 1 1)
ra1 A1_S A1 500
va2w A2_S A2_M pulse(0 {vdd} {6.5*tclk} {tedge} {tedge} {4*tclk-tedge} {8*tclk} 2)
va2r A2_M 0 pulse(0 {vdd} {wake+(wake_cycles+0.5)*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk} 2)
ra2 A2_S A2 500
va3w A3_S A3_M pulse(0 {vdd} {10.5*tclk} {tedge} {tedge} {8*tclk-tedge} {16*tclk} 1)
va3r A3_M 0 pulse(0 {vdd} {wake+(wake_cycles+1.5)*tclk} {tedge} {tedge} {2*tclk-tedge} 1 1)
ra3 A3_S A3 500

* The run starts from rest with no operating point, and takes the standby bench's step limit, so
* that the sleep is crossed in steps of up to 0.5 us. Clock edges are breakpoints.
.tran {tclk/80} {wake+(wake_cycles+4.5)*tclk} 0 0.5u uic
.save v(vdd) v(clk) v(sleep) v(re) v(pre_n) v(sae)

.control
run
.endc
.include measures/control_wake.inc

.end
