model offset measures, Q never decides a 0

vdd vdd 0 1.8
vvref vref 0 1.5
vrbl rbl 0 pwl(0 1.4 20n 1.6)
vq q 0 1.8
.tran 10p 20n
.control
run
.endc
.include ../../../benches/model/measures/offset.inc

.end
