strobe measures, a start-up glitch and then a 0.2 ns edge

vdd vdd 0 1.62
vclk clk 0 pulse(0 1.62 20n 0.2n 0.2n 9.8n 20n)
vsae sae_far 0 pwl(0 0 0.1n 1.62 0.6n 1.62 0.8n 0 22n 0 22.25n 1.62 24n 1.62 24.2n 0)

.tran 5p 30n
.control
run
.endc
.include ../../../benches/measures/strobe.inc

.end
