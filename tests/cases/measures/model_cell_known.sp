model cell measures, 65 uA into the sense source and the row 0.4 ns after the selects

vdd vdd 0 1.8
vdrive n0 0 0.65
rload n0 n1 10k
vsense n1 0 0
vrwl rwl 0 pwl(0 1.8 1.4n 1.8 1.6n 0)
.tran 10p 6n
.control
run
.endc
.include ../../../benches/model/measures/cell.inc

.end
