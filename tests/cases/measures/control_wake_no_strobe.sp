control_wake measures, a deck with no SAE

vdd vdd 0 1.8
vsleep sleep 0 pwl(0 0 10n 0 10.1n 1.8 50n 1.8 50.1n 0)
vclk clk 0 pulse(0 1.8 60n 0.1n 0.1n 9.8n 20n)
vre re 0 pwl(0 0 70n 0 70.1n 1.8)
vpre pre_n 0 pwl(0 0 81n 0 81.2n 1.8 84n 1.8 84.2n 0 101n 0 101.2n 1.8 104n 1.8 104.2n 0
+ 121n 0 121.2n 1.8 124n 1.8 124.2n 0 141n 0 141.2n 1.8 144n 1.8 144.2n 0)

.tran 50p 170n
.control
run
.endc
.include ../../../benches/measures/control_wake.inc

.end
