arbor-hold model parameters, standby current of the array by pattern

* ngspice's default gmin puts picoamperes across every junction, the size of the currents
* that decide standby.
.option gmin=1e-15

* CIRCUIT
* Two extracted columns in standby, one holding all ones and one all zeros, each on its own
* feedback supply and its own supply source. Nodes inside the extracted column are named as
* Magic flattens them (xcell0_sn). Word lines are high, WAL low, the amplifier off and
* VREF at the supply, as the ladder leaves it in standby. The run starts from an operating point
* with the storage nodes held at their levels, since a start from initial conditions couples
* charge onto them as the lines rise from 0 V.
xones VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1 VDD1
+ VDD1 0 0 0 VDD1 Q1 FBVDD1 VDD1 0 column
xfb1 VDD1 FBVDD1 VDD1 0 feedback_supply
vdd1 VDD1 0 {vdd}
xzeros VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0 VDD0
+ VDD0 0 0 0 VDD0 Q0 FBVDD0 VDD0 0 column
xfb0 VDD0 FBVDD0 VDD0 0 feedback_supply
vdd0 VDD0 0 {vdd}
.ic v(xones.xcell0_sn)={vdd} v(xones.xcell0_fp)=0 v(xones.xcell1_sn)={vdd} v(xones.xcell1_fp)=0
.ic v(xones.xcell2_sn)={vdd} v(xones.xcell2_fp)=0 v(xones.xcell3_sn)={vdd} v(xones.xcell3_fp)=0
.ic v(xones.xcell4_sn)={vdd} v(xones.xcell4_fp)=0 v(xones.xcell5_sn)={vdd} v(xones.xcell5_fp)=0
.ic v(xones.xcell6_sn)={vdd} v(xones.xcell6_fp)=0 v(xones.xcell7_sn)={vdd} v(xones.xcell7_fp)=0
.ic v(xones.xcell8_sn)={vdd} v(xones.xcell8_fp)=0 v(xones.xcell9_sn)={vdd} v(xones.xcell9_fp)=0
.ic v(xones.xcell10_sn)={vdd} v(xones.xcell10_fp)=0 v(xones.xcell11_sn)={vdd} v(xones.xcell11_fp)=0
.ic v(xones.xcell12_sn)={vdd} v(xones.xcell12_fp)=0 v(xones.xcell13_sn)={vdd} v(xones.xcell13_fp)=0
.ic v(xones.xcell14_sn)={vdd} v(xones.xcell14_fp)=0 v(xones.xcell15_sn)={vdd} v(xones.xcell15_fp)=0
.ic v(xzeros.xcell0_sn)=0 v(xzeros.xcell0_fp)={vdd} v(xzeros.xcell1_sn)=0 v(xzeros.xcell1_fp)={vdd}
.ic v(xzeros.xcell2_sn)=0 v(xzeros.xcell2_fp)={vdd} v(xzeros.xcell3_sn)=0 v(xzeros.xcell3_fp)={vdd}
.ic v(xzeros.xcell4_sn)=0 v(xzeros.xcell4_fp)={vdd} v(xzeros.xcell5_sn)=0 v(xzeros.xcell5_fp)={vdd}
.ic v(xzeros.xcell6_sn)=0 v(xzeros.xcell6_fp)={vdd} v(xzeros.xcell7_sn)=0 v(xzeros.xcell7_fp)={vdd}
.ic v(xzeros.xcell8_sn)=0 v(xzeros.xcell8_fp)={vdd} v(xzeros.xcell9_sn)=0 v(xzeros.xcell9_fp)={vdd}
.ic v(xzeros.xcell10_sn)=0 v(xzeros.xcell10_fp)={vdd} v(xzeros.xcell11_sn)=0
.ic v(xzeros.xcell11_fp)={vdd} v(xzeros.xcell12_sn)=0 v(xzeros.xcell12_fp)={vdd}
.ic v(xzeros.xcell13_sn)=0 v(xzeros.xcell13_fp)={vdd} v(xzeros.xcell14_sn)=0
.ic v(xzeros.xcell14_fp)={vdd} v(xzeros.xcell15_sn)=0 v(xzeros.xcell15_fp)={vdd}

.tran 100n 200u
.save i(vdd1) i(vdd0)

.control
run
.endc
.include measures/standby.inc

.end
