control_wake measures, four reads after a sleep, each with PRE_N and SAE

vdd vdd 0 1.8
vsleep sleep 0 pwl(0 0 10n 0 10.1n 1.8 50n 1.8 50.1n 0)
vclk clk 0 pulse(0 1.8 60n 0.1n 0.1n 9.8n 20n)
vre re 0 pwl(0 0 70n 0 70.1n 1.8)
vpre pre_n 0 pwl(0 0 61n 0 61.2n 1.8 64n 1.8 64.2n 0
+ 81n 0 81.2n 1.8 84n 1.8 84.2n 0 101n 0 101.2n 1.8 104n 1.8 104.2n 0
+ 121n 0 121.2n 1.8 124n 1.8 124.2n 0 141n 0 141.2n 1.8 144n 1.8 144.2n 0)
vsae sae 0 pwl(0 0 62n 0 62.2n 1.8 63n 1.8 63.2n 0
+ 82n 0 82.2n 1.8 83n 1.8 83.2n 0 102n 0 102.2n 1.8 103n 1.8 103.2n 0
+ 122n 0 122.2n 1.8 123n 1.8 123.2n 0 142n 0 142.2n 1.8 143n 1.8 143.2n 0)

.tran 50p 170n
.control
run
.endc
.include ../../../benches/measures/control_wake.inc

.end
