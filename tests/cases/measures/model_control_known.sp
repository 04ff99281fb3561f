model control measures, precharge off 0.5 ns, RWL 1.0 ns and SAE 1.8 ns after the second edge

vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 10n 0.2n 0.2n 4.8n 10n)
vpre pre_n 0 pwl(0 0 20.5n 0 20.7n 1.8)
vrwl rwl3 0 pwl(0 1.8 21.0n 1.8 21.2n 0)
vsae sae_far 0 pwl(0 0 21.8n 0 22.0n 1.8)
.tran 10p 30n
.control
run
.endc
.include ../../../benches/model/measures/control.inc

.end
