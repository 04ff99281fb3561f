model standby measures, 10 nA a column with ones and 100 nA with zeros

vdd1 vdd1 0 1.8
r1 vdd1 0 180meg
vdd0 vdd0 0 1.8
r0 vdd0 0 18meg
.tran 1u 210u
.control
run
.endc
.include ../../../benches/model/measures/standby.inc

.end
