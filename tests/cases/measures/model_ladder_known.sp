model ladder measures, taps 1.2 and 1.78 V, VREF settling with 9 ns

vdd vdd 0 1.8
vtap0 tap0 0 1.2
vtap3 tap3 0 1.26
vtap31 tap31 0 1.78
vsel sel4 0 pwl(0 1.8 9.9n 1.8 10.1n 0)
bvref vref 0 v = time < 10n ? 1.55 : 1.26 + 0.29*exp(-(time - 10n)/9n)
.tran 10p 60n
.control
run
.endc
.include ../../../benches/model/measures/ladder.inc

.end
