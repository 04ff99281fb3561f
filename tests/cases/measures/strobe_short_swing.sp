strobe measures, SAE that stops at 80% of the supply

vdd vdd 0 1.62
vclk clk 0 pulse(0 1.62 20n 0.2n 0.2n 9.8n 20n)
vsae sae_far 0 pwl(0 0 22n 0 22.2n 1.296 24n 1.296 24.2n 0)

.tran 5p 30n
.control
run
.endc
.include ../../../benches/measures/strobe.inc

.end
