model hold measures, a 0 at 1 and 2 mV and a 1 at 1.75 and 1.70 V after 100 and 200 us

.subckt zero
vsn sn 0 pwl(0 0 200u 0.002 210u 0.002)
.ends
.subckt one
vsn sn 0 pwl(0 1.8 100u 1.75 200u 1.70 210u 1.70)
.ends
xzero zero
xone one
.tran 1u 210u
.control
run
.endc
.include ../../../benches/model/measures/hold.inc

.end
