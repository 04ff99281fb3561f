model bitline measures, RBL falls 0.7 V in 1.6 ns at 20 uA, 45.7 fF

.subckt holder
vrbl rbl 0 pwl(0 1.8 2.2n 1.8 3.8n 1.1 5n 1.1)
.ends
xcol holder
vdd vdd 0 1.8
.tran 10p 5n
.control
run
.endc
.include ../../../benches/model/measures/bitline.inc

.end
