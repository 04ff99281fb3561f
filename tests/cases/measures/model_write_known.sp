model write measures, a written 0 at 20 mV and a 1 at 1.75 V

.subckt cell
vsn sn 0 pwl(0 1.8 1n 1.8 11.2n 0.02 21n 0.02 31.2n 1.75 32n 1.75)
.ends
xcell cell
.tran 10p 32n
.control
run
.endc
.include ../../../benches/model/measures/write.inc

.end
