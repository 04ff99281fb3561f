strobe measures, a deck that has SAE only at the driver

vdd vdd 0 1.62
vclk clk 0 pulse(0 1.62 20n 0.2n 0.2n 9.8n 20n)
vsae sae 0 pwl(0 0 22n 0 22.25n 1.62 24n 1.62 24.2n 0)

.tran 5p 30n
.control
run
.endc
.include ../../../benches/measures/strobe.inc

.end
