model offset measures, RBL 40.75 mV above VREF at the strobe that first decides a 0

vdd vdd 0 1.8
vvref vref 0 1.5
vrbl rbl 0 pwl(0 1.4 20n 1.6)
vq q 0 pwl(0 1.8 14.2n 1.8 14.4n 0)
.tran 10p 20n
.control
run
.endc
.include ../../../benches/model/measures/offset.inc

.end
