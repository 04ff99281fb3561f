read measures, the 1 slower than the 0, code 19, VREF furthest off at the first strobe

vdd vdd 0 1.62
vclk clk 0 pulse(0 1.62 20n 0.2n 0.2n 9.8n 20n)
vdout dout 0 pwl(0 0 43.5n 0 43.7n 1.62 62n 1.62 62.2n 0)
vsae sae_far 0 pwl(0 0 21.9n 0 22.1n 1.62 23.5n 1.62 23.7n 0 41.9n 0 42.1n 1.62 43.5n 1.62 43.7n 0 61.9n 0 62.1n 1.62 63.5n 1.62 63.7n 0)
vref0 ref0 0 1.62
vref1 ref1 0 1.62
vref2 ref2 0 0
vref3 ref3 0 0
vref4 ref4 0 1.62
vtap3 tap3 0 1.0
vtap8 tap8 0 1.1
vtap19 tap19 0 1.4
vvref vref 0 pwl(0 1.395 30n 1.395 31n 1.401 80n 1.401)

.tran 10p 80n
.control
run
.endc
.include ../../../benches/measures/read.inc

.end
