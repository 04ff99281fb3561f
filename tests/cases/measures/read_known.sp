read measures, the 0 slower than the 1

vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 20n 0.2n 0.2n 9.8n 20n)
vdout dout 0 pwl(0 0 42.5n 0 42.7n 1.8 63n 1.8 63.2n 0)
vsae sae_far 0 pwl(0 0 21.9n 0 22.1n 1.8 23.5n 1.8 23.7n 0 41.9n 0 42.1n 1.8 43.5n 1.8 43.7n 0 61.9n 0 62.1n 1.8 63.5n 1.8 63.7n 0)
vref0 ref0 0 0
vref1 ref1 0 0
vref2 ref2 0 0
vref3 ref3 0 1.8
vref4 ref4 0 0
vtap7 tap7 0 1.33
vtap8 tap8 0 pwl(0 1.35 25n 1.35 26n 1.36)
vtap9 tap9 0 1.37
vvref vref 0 pwl(0 1.351 30n 1.351 31n 1.354 50n 1.354 51n 1.348)

.tran 10p 80n
.control
run
.endc
.include ../../../benches/measures/read.inc

.end
